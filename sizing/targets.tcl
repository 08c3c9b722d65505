# The plan's targets (Integrator and Budgets), each with the conditions
# where it is judged. A "where" of all means every condition.
namespace eval sizing {
    variable targets {
        pair_gm {limit 500e-6 sense min unit uS scale 1e6 where hot_slow
            about "input pair gm at ss and 85 C"}
        ota_current {limit 170e-6 sense max unit uA scale 1e6 where all
            about "OTA supply current, bias branches apart"}
        start {limit 0.01 sense max unit mV scale 1e3 where all
            about "output off VREF in unity feedback, solved from the latched state"}
        slew_up {limit 2.5 sense min unit V/us scale 1 where all
            about "slew rate up into 7 pF"}
        slew_down {limit 2.5 sense min unit V/us scale 1 where all
            about "slew rate down into 7 pF"}
        white_noise {limit 9e-9 sense max unit nV/rtHz scale 1e9 where hot
            about "input-referred white noise at 85 C, resistor noise counted"}
        gain_middle {limit 80 sense min unit dB scale 1 where slow_low
            about "least open-loop gain from 0.7 V to 2.3 V, ss, VDD 3.0 V"}
        gain_ends {limit 60 sense min unit dB scale 1 where slow_low
            about "lesser open-loop gain at 0.5 V and 2.5 V, ss, VDD 3.0 V"}
        ugf {limit 7e6 sense min unit MHz scale 1e-6 where all
            about "least unity-gain frequency with 7 pF over the output range"}
        phase_margin {limit 60 sense min unit deg scale 1 where all
            about "least phase margin at feedback factor 1 over the output range"}
        sink_ratio {limit 0.4 sense max unit "" scale 1 where hot
            about "degenerated sink gm over pair gm, at 85 C"}
        linearity {limit 0.1 sense max unit % scale 1 where all
            about "integrator error from the gain profile, 11 outputs, Cin 10 pF"}
        flicker {limit 300 sense max unit e scale 1 where all
            about "OTA flicker noise after CDS"}
        settling {limit 4e-6 sense max unit us scale 1e6 where all
            about "transistor-level integrator, Cin 30 pF, 2.0 V step, the chosen hold's settling setting"}
        settling_estimate {limit 4e-6 sense max unit us scale 1e6 where all
            about "the same by slewing, closed-loop pole and slow mode"}
        quarter_settling {limit 5e-6 sense min pick greatest unit us scale 1e6 where all
            about "the same with an exact quarter of the tail, which must miss the 5 us row somewhere"}
        select_pole {limit 10 sense min unit "" scale 1 where all
            about "pole of the selected bit's select switches and Cf over the loop's crossover at Cin 10 pF"}
        mirror_error {limit 1.0 sense max unit % scale 1 where all
            about "3 sigma ratio error of the sink and tail mirrors"}
        hold_noise {limit 660 sense max unit e scale 1 where noise
            about "kT/C of the two hold samples through Cf, against the plan's term"}
        noise_total {limit 1500 sense max unit e scale 1 where noise
            about "equivalent input noise of the budget's terms, Cin 10 pF, the chosen hold's noise setting"}
    }
}

# Conditions named by a target's "where". The plan's crossings count for
# the noise budget alone.
proc sizing::target_conditions {conditions where} {
    set chosen {}
    foreach condition $conditions {
        if {[dict exists $condition crossing] && $where ne "noise"} {
            continue
        }
        set process [dict get $condition process]
        set temp [dict get $condition temp]
        set vdd [dict get $condition vdd]
        set name [dict get $condition name]
        set take [switch -- $where {
            all { expr 1 }
            hot { expr {$temp == 85} }
            hot_slow { expr {$temp == 85 && $process eq "ss"} }
            slow_low { expr {$process eq "ss" && $vdd == 3.0} }
            noise { expr 1 }
            default { error "unknown target place $where" }
        }]
        if {$take} {
            lappend chosen $name
        }
    }
    if {[llength $chosen] == 0} {
        error "no condition for target place $where"
    }
    return $chosen
}

# One line a target: the worst figure over its conditions and the verdict.
# A target may pick the greatest of figures that must reach a least value,
# where one condition is enough.
# figures is a dict of target name to a dict of condition to value.
proc sizing::judge_targets {conditions figures} {
    variable targets
    set verdicts [dict create]
    dict for {name target} $targets {
        if {![dict exists $figures $name]} {
            error "no figure for target $name"
        }
        set places [dict create]
        foreach condition [target_conditions $conditions [dict get $target where]] {
            if {![dict exists $figures $name $condition]} {
                error "target $name has no figure at $condition"
            }
            dict set places $condition [dict get $figures $name $condition]
        }
        set sense [dict get $target sense]
        set pick [expr {$sense eq "min" ? "least" : "greatest"}]
        if {[dict exists $target pick]} {
            set pick [dict get $target pick]
        }
        lassign [worst $places $pick] where value
        dict set verdicts $name [dict create value $value condition $where \
            verdict [judge $value [dict get $target limit] $sense]]
    }
    return $verdicts
}
