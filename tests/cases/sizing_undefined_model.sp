device with a model that no file defines
Vdrain drain 0 1
Mdevice drain drain 0 0 missing_model W=10u L=1u
.control
set num_threads=1
op
echo "sizing run complete"
.endc
.end
