namespace eval sizing {
    variable sample_spacing 9e-6
    variable settle_tolerance 0.001
    variable bus_capacitance 2e-12
    variable wiring_capacitance 0.3e-12
    variable buffer_noise 1.5
}

proc sizing::kelvin {condition} {
    return [expr {[dict get $condition temp] + 273.15}]
}

proc sizing::positive {what value} {
    if {![number $value] || $value < 0} {
        error "$what is $value, which is no noise contribution"
    }
    return $value
}

proc sizing::kt_over_c {kelvin capacitance} {
    variable boltzmann
    if {![number $capacitance] || $capacitance <= 0} {
        error "capacitance $capacitance is not positive"
    }
    return [expr {sqrt($boltzmann * $kelvin / $capacitance)}]
}

# kT/C of two samples of capacitance C, as charge through Cf in electrons
proc sizing::sampled_charge {kelvin capacitance through} {
    variable charge
    return [expr {sqrt(2) * [kt_over_c $kelvin $capacitance] * $through / $charge}]
}

# Noise of the hold capacitor Cs sharing its charge with a bus line Cb:
# kT Cs / (Cb (Cs + Cb)) on each of the two lines.
proc sizing::mux_charge {kelvin hold bus through} {
    variable boltzmann
    variable charge
    set volts [expr {sqrt(2 * $boltzmann * $kelvin * $hold / ($bus * ($hold + $bus)))}]
    return [expr {$volts * $through / $charge}]
}

# The bus line's kT/C, with the precharge buffer's own noise of at most
# 1.5 kT/Cb more, reaches the output as Cb / (Cs + Cb) of itself.
proc sizing::bus_charge {kelvin hold bus through} {
    variable buffer_noise
    return [expr {sqrt(1 + $buffer_noise) * [sampled_charge $kelvin $bus $through] * $bus / ($hold + $bus)}]
}

# CDS takes the difference of two samples T apart, which weights the
# output density by 4 sin^2(pi f T). The weight is averaged over each
# step of the spectrum, since above about 300 kHz a log grid of 20 a
# decade steps farther than its period 1 / T.
proc sizing::cds_weight {low high period} {
    set angle [expr {2 * acos(-1) * $period}]
    return [expr {2 - (sin($angle * $high) - sin($angle * $low)) / ($angle / 2 * ($high - $low))}]
}

# Output noise density rows (frequency, onoise_spectrum, inoise_spectrum)
# refer to input charge through Cf. The white part of the input-referred
# density is its floor between 100 kHz and 10 MHz; the rest is flicker.
# Returns white and flicker electrons and the white input density.
proc sizing::refer_spectrum {rows feedback period} {
    variable charge
    if {[llength $rows] < 2} {
        error "the noise spectrum has fewer than two points"
    }
    set floor {}
    foreach row $rows {
        foreach key {frequency onoise_spectrum inoise_spectrum} {
            if {![dict exists $row $key]} {
                error "the noise spectrum has no $key"
            }
            positive "$key at [dict get $row frequency] Hz" [dict get $row $key]
        }
        set frequency [dict get $row frequency]
        if {$frequency >= 1e5 && $frequency <= 1e7} {
            lappend floor [expr {[dict get $row inoise_spectrum] ** 2}]
        }
    }
    if {[llength $floor] == 0} {
        error "the noise spectrum has no point between 100 kHz and 10 MHz"
    }
    set white_input [tcl::mathfunc::min {*}$floor]
    set white 0.0
    set flicker 0.0
    set previous {}
    foreach row $rows {
        set frequency [dict get $row frequency]
        set density [expr {[dict get $row onoise_spectrum] ** 2}]
        set share [expr {min(1.0, $white_input / [dict get $row inoise_spectrum] ** 2)}]
        set point [list $frequency [expr {$density * $share}] [expr {$density * (1 - $share)}]]
        if {$previous ne ""} {
            lassign $previous f0 w0 k0
            lassign $point f1 w1 k1
            if {$f1 <= $f0} {
                error "the noise spectrum's frequencies do not rise at $f1 Hz"
            }
            set weight [cds_weight $f0 $f1 $period]
            set white [expr {$white + $weight * ($w0 + $w1) / 2 * ($f1 - $f0)}]
            set flicker [expr {$flicker + $weight * ($k0 + $k1) / 2 * ($f1 - $f0)}]
        }
        set previous $point
    }
    return [list [expr {sqrt($white) * $feedback / $charge}] \
        [expr {sqrt($flicker) * $feedback / $charge}] [expr {sqrt($white_input)}]]
}

proc sizing::root_sum {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [positive "a noise term" $value] ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# The condition with the least or greatest figure; the first of equal ones.
proc sizing::worst {figures sense} {
    if {$sense ni {least greatest}} {
        error "unknown sense $sense"
    }
    if {[dict size $figures] == 0} {
        error "no figure to pick the worst of"
    }
    set chosen {}
    dict for {name value} $figures {
        if {![number $value]} {
            error "figure at $name is $value"
        }
        if {$chosen eq ""
                || ($sense eq "least" && $value < [lindex $chosen 1])
                || ($sense eq "greatest" && $value > [lindex $chosen 1])} {
            set chosen [list $name $value]
        }
    }
    return $chosen
}

proc sizing::judge {value limit sense} {
    if {![number $value]} {
        error "figure $value is no number"
    }
    switch -- $sense {
        min { return [expr {$value >= $limit ? "met" : "unmet"}] }
        max { return [expr {$value <= $limit ? "met" : "unmet"}] }
    }
    error "unknown sense $sense"
}

# Largest deviation from the least-squares line, in percent of the span,
# of outputs whose error voltages are given.
proc sizing::line_deviation {outputs errors span} {
    set count [llength $outputs]
    if {$count < 3 || $count != [llength $errors]} {
        error "a line fit needs at least three outputs with one error each"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$outputs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$errors] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $outputs y $errors {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set largest 0.0
    foreach x $outputs y $errors {
        set residual [expr {$y - $mean_y - $slope * ($x - $mean_x)}]
        set largest [expr {max($largest, abs($residual))}]
    }
    return [expr {100 * $largest / $span}]
}

# With finite gain A(v) the summing node moves by e(v), the integral of
# dv / A(v), and the output misses Q/Cf by e(v)/beta. The gains are in dB
# at the outputs given, and the integral is trapezoidal.
proc sizing::linearity_estimate {outputs gains beta span} {
    set errors {0.0}
    set previous_v [lindex $outputs 0]
    set previous_inverse [expr {10 ** (-[lindex $gains 0] / 20.0)}]
    set total 0.0
    foreach v [lrange $outputs 1 end] gain [lrange $gains 1 end] {
        set inverse [expr {10 ** (-$gain / 20.0)}]
        set total [expr {$total + ($inverse + $previous_inverse) / 2 * ($v - $previous_v)}]
        lappend errors [expr {$total / $beta}]
        set previous_v $v
        set previous_inverse $inverse
    }
    return [line_deviation $outputs $errors $span]
}

# Settling of a single-stage integrator: slewing at I / C, then the
# closed-loop pole, and the AFT branch's slow mode with time constant
# Ch (R + 1/(gm beta)), which starts at 1/(1 + gm beta R) of the step.
proc sizing::settling_estimate {gm current beta load hold resistance step} {
    variable settle_tolerance
    set tau [expr {$load / ($gm * $beta)}]
    set slew [expr {$current / ($load + $hold)}]
    set slewing [expr {max(0.0, $step / $slew - $tau)}]
    set remaining [expr {min($step, $slew * $tau)}]
    set linear [expr {$tau * log($remaining / ($settle_tolerance * $step))}]
    set slow_tau [expr {$hold * ($resistance + 1.0 / ($gm * $beta))}]
    set start [expr {1.0 / (1 + $gm * $beta * $resistance)}]
    set slow [expr {$start > $settle_tolerance ? $slow_tau * log($start / $settle_tolerance) : 0.0}]
    return [dict create slewing $slewing linear $linear slow $slow start $start \
        total [expr {$slewing + max($linear, $slow)}]]
}

# From a waveform table: the time after the step at which the column
# last lies outside the tolerance band around its final value.
proc sizing::settle_time {rows column step_time swing} {
    variable settle_tolerance
    if {[llength $rows] < 2} {
        error "the settling waveform has fewer than two points"
    }
    set final [dict get [lindex $rows end] $column]
    set band [expr {$settle_tolerance * $swing}]
    set last $step_time
    foreach row $rows {
        if {abs([dict get $row $column] - $final) > $band} {
            set last [dict get $row time]
        }
    }
    # A waveform still moving at the end meets its own last value, so
    # it must stay in the band for at least as long as it took to get there.
    set end [dict get [lindex $rows end] time]
    if {$end - $last < $last - $step_time} {
        error "$column never settles within the run"
    }
    return [expr {$last - $step_time}]
}

# 3 sigma of a mirror's ratio in percent, from the kit's threshold
# mismatch coefficient (V um), the unit's W L, the reference and output
# finger counts, and the effective gm/Id of a finger.
proc sizing::mirror_error {coefficient area reference output gmid} {
    set unit [expr {$coefficient / sqrt($area)}]
    return [expr {300 * $gmid * $unit * sqrt(1.0 / $reference + 1.0 / $output)}]
}

# reference fingers that bring the ratio error within the limit, or 0
proc sizing::reference_fingers {coefficient area output gmid limit} {
    for {set fingers 1} {$fingers <= 64} {incr fingers} {
        if {[mirror_error $coefficient $area $fingers $output $gmid] <= $limit} {
            return $fingers
        }
    }
    return 0
}

# The least pair fingers, up to 64, whose gm at half the tail current
# reaches the limit, or 0. The current is in uA and the width in um.
proc sizing::pair_fingers_needed {rows half width limit} {
    for {set fingers 1} {$fingers <= 64} {incr fingers} {
        set row [at_density $rows [expr {double($half) / ($fingers * $width)}]]
        if {[dict get $row gmid] * $half * 1e-6 >= $limit} {
            return $fingers
        }
    }
    return 0
}

# the mirror with the greatest 3 sigma ratio error, as name and percent
proc sizing::worse_mirror {errors} {
    if {[dict size $errors] == 0} {
        error "no mirror error to compare"
    }
    dict for {name value} $errors {
        if {![number $value]} {
            error "mirror error of $name is $value, which is no number"
        }
    }
    return [worst $errors greatest]
}
