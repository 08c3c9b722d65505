set bank [column::mim_bank [column::read_mim_netlist build/xschem/injection_bank.spice]]
if {[llength [column::unique [dict get $bank tops]]] != 1} {
    error "injection bank units do not share one top plate net"
}
column::cap_array injection_bank [dict create bits [dict get $bank bits] \
    w [dict get $bank w] l [dict get $bank l] top common \
    top_nets [lindex [dict get $bank tops] 0] bottom_nets [dict get $bank bottoms] shield shield]
