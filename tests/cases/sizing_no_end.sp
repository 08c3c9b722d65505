divider whose control script stops before its closing line
Vsupply top 0 1
Rupper top middle 1k
Rlower middle 0 1k
.control
set num_threads=1
op
print v(middle)
.endc
.end
