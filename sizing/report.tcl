proc sizing::format_value {value scale} {
    return [format %.3g [expr {$value * $scale}]]
}

proc sizing::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule [join [lmap cell $header width $widths {format %-*s $width $cell}] " "] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] " "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# The last commit that changed the study's inputs. The generated files are
# left out, so the commit that records them names the same inputs.
proc sizing::source_commit {} {
    if {[catch {exec git log -1 --format=%h -- sizing signoff/column.limits.toml \
            :!sizing/sizes.spice} commit] || $commit eq ""} {
        error "git names no commit for the sizing sources: $commit"
    }
    if {![catch {exec git status --porcelain -- sizing signoff/column.limits.toml :!sizing/sizes.spice} changes]
            && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc sizing::sizes_file {hold} {
    variable units
    variable counts
    variable resistances
    variable resistor_width
    variable reference_current
    variable passive_sides
    variable hold_options
    set lines [list "* Device sizes of the integrator, written by sizing/sizing.tcl from" \
        "* sizing/choices.tcl. Widths and lengths in um, currents in A, settings in Ohm."]
    lappend lines ".param reference_current=${reference_current}e-6"
    dict for {unit size} $units {
        lappend lines ".param ${unit}_w=[dict get $size width] ${unit}_l=[dict get $size length]"
    }
    dict for {group count} $counts {
        lappend lines ".param ${group}_fingers=$count"
    }
    lappend lines ".param cascode_n_replicas=[replicas cascode_n] cascode_p_replicas=[replicas cascode_p]"
    dict for {kind kohm} $resistances {
        if {$kohm > 0} {
            lappend lines ".param ${kind}_resistor_w=$resistor_width ${kind}_resistor_l=[resistor_length $kohm]"
        }
    }
    dict for {name switch} [switch_choices] {
        lappend lines ".param ${name}_switch_nw=[dict get $switch nwidth] ${name}_switch_nl=[dict get $switch nlength]\
            ${name}_switch_nfingers=[dict get $switch nfingers]"
        lappend lines ".param ${name}_switch_pw=[dict get $switch pwidth] ${name}_switch_pl=[dict get $switch plength]\
            ${name}_switch_pfingers=[dict get $switch pfingers]"
    }
    dict for {kind side} $passive_sides {
        lappend lines ".param ${kind}_capacitor_side=$side"
    }
    variable compensation_side
    lappend lines ".param compensation_capacitor_side=$compensation_side"
    set option [dict get $hold_options $hold]
    lappend lines ".param hold_capacitor_side=[dict get $option side]"
    lappend lines ".param hold_noise_setting=[dict get $option noise] hold_datasheet_setting=[dict get $option datasheet]\
        hold_settle_setting=[dict get $option settle]"
    return "[join $lines \n]\n"
}

proc sizing::kohm {ohms} {
    return [format %g [expr {$ohms / 1e3}]]
}

proc sizing::microseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e6}]]
}

# Sizes of the OTA with a sentence on its currents, as the folding
# comparison also prints them.
proc sizing::sizes_section {} {
    variable compensation_side
    variable units
    variable counts
    variable resistances
    variable reference_current
    set text {}
    set rows {}
    set roles {pair "input pair, each side" pmos_unit "tail and bias mirror" sink "folding sink, each side"
        guard "latch guard, each side" cascode_n "NMOS cascode, each side" source_p "PMOS source, each side"
        cascode_p "PMOS cascode, each side"}
    dict for {unit role} $roles {
        set group [expr {$unit eq "pmos_unit" ? "tail" : $unit}]
        if {![dict exists $counts $group] || [dict get $counts $group] == 0} {
            continue
        }
        set size [dict get $units $unit]
        lappend rows [list $role [dict get $size type]fet_g5v0d10v5 [dict get $size width] [dict get $size length] \
            [dict get $counts $group]]
    }
    lappend text [table {Group Device "W (um)" "L (um)" Fingers} $rows] ""
    set tail [expr {[dict get $counts tail] * $reference_current}]
    set sink [expr {[dict get $counts sink] * $reference_current}]
    set sentences [list "The tail carries $tail uA and each sink $sink uA, so each output branch\
carries [format %g [branch_current]] uA."]
    if {$sink > $tail} {
        lappend sentences "A sink carries more than the whole tail, so a fully steered pair\
cannot lift a folding node to the tail."
    } else {
        lappend sentences "A sink carries less than the tail, so a fully steered pair lifts its\
folding node until the diode-connected guard on that node takes the rest, and\
the pair and the tail stay in saturation."
    }
    if {[dict get $resistances degeneration] > 0} {
        lappend sentences "Each sink finger has [dict get $resistances degeneration] kOhm of\
res_xhigh_po degeneration."
    } else {
        lappend sentences "The sinks have no degeneration."
    }
    if {$compensation_side > 0} {
        lappend sentences "One cap_mim_m3_1 of $compensation_side um a side loads the output\
inside the OTA, which trades unity-gain frequency for phase margin."
    }
    lappend sentences "The cascode gates come from replicas of the cascode fingers on\
[dict get $resistances fold] kOhm and [dict get $resistances top] kOhm of res_xhigh_po,\
so the folding nodes and the tops of the PMOS sources follow the resistor corner."
    lappend text [join $sentences " "] ""
    return $text
}

# one budget row of a hold option at a condition
proc sizing::budget_row {study name option} {
    set terms [dict get $study noise $name $option noise]
    set datasheet [dict get $study noise $name $option datasheet]
    return [concat $name [lmap key {white flicker hold bus mux total} {format %.0f [dict get $terms $key]}] \
        [format %.0f [dict get $datasheet total]] [format %.2f [expr {[dict get $terms density] * 1e9}]]]
}

proc sizing::budget_table {study option} {
    variable hold_options
    set hold [dict get $hold_options $option]
    set rows {}
    foreach condition [concat [dict get $study conditions] [dict get $study crossings]] {
        lappend rows [budget_row $study [dict get $condition name] $option]
    }
    return [table [list Condition "OTA white" "OTA flicker" "Hold kT/C" "Bus and buffer" "MUX switch" \
        "Total at [kohm [dict get $hold noise]] kOhm" "Total at [kohm [dict get $hold datasheet]] kOhm" \
        "White density (nV/rtHz)"] $rows]
}

proc sizing::report {study command} {
    variable table_lengths
    variable targets
    variable output_levels
    variable hold_options
    variable plan_terms
    variable plan_totals
    variable settle_cin
    variable settle_swing
    set conditions [dict get $study conditions]
    set crossings [dict get $study crossings]
    set verdicts [dict get $study verdicts]
    set details [dict get $study details]
    set figures [dict get $study figures]
    set ota [dict get $study ota]
    set hold [dict get $study hold]
    set chosen [dict get $hold_options $hold]
    set text {}

    lappend text "Integrator sizing study" "=======================" ""
    lappend text "This page is generated by the sizing script. ``$command`` wrote it from the\
sizing sources of commit [source_commit]. The script runs ngspice on the kit's\
models at the five corners of the limits file, each at 3.0 V and 3.3 V, and at\
the plan's crossing of ss, 85 C, resistor low and capacitor high for the noise\
budget. It sizes the folded-cascode OTA of the integrator, its mirrors, its\
switches and the hold capacitor against the plan's targets. The sizes go to\
``sizing/sizes.spice``, from which the integrator's schematics take them. The\
folding scheme was chosen by the comparison in *Folding schemes*." ""

    lappend text "Device sizes" "------------" ""
    lappend text "Each group is drawn as one-finger devices of the unit size, repeated." ""
    lappend text {*}[sizes_section]

    lappend text "Device tables" "-------------" ""
    lappend text "The device runs sweep one finger of 10 um at each length, with the drain at\
half the supply. The table gives gm/Id, the intrinsic gain gm/gds, vdsat, the\
thermal factor gamma (white drain noise over 4 k T gm) and the flicker\
coefficient (gate-referred density at 1 Hz times W L, in 1e-12 V^2 um^2) at two\
current densities, at tt and 27 C and at ss and 85 C, both at 3.0 V. The full\
tables are in ``build/sizing/device_tables.csv``." ""
    set rows {}
    foreach type {n p} {
        foreach length $table_lengths {
            foreach density {0.03 0.3} {
                set row [list ${type}fet_g5v0d10v5 $length $density]
                foreach name {tt_3.0 ss_hot_3.0} {
                    set table [dict get $study tables $type $name $length]
                    if {[catch {at_density $table $density} point]
                            || [catch {at_density [noise_rows $table] $density} noisy]} {
                        lappend row "outside the sweep" "" "" "" ""
                        continue
                    }
                    lappend row [format %.1f [dict get $point gmid]] [format %.0f [dict get $point gain]] \
                        [format %.3f [dict get $point vdsat]] [format %.2f [dict get $noisy gamma]] \
                        [format %.0f [expr {[dict get $noisy flicker] * 1e12}]]
                }
                lappend rows $row
            }
        }
    }
    lappend text [table {Device "L (um)" "uA/um" "gm/Id tt" "Gain tt" "vdsat tt" "Gamma tt" "Flicker tt"
        "gm/Id ss hot" "Gain ss hot" "vdsat ss hot" "Gamma ss hot" "Flicker ss hot"} $rows] ""

    lappend text "Targets" "-------" ""
    lappend text "Each figure is the worst over the conditions where the plan judges it. The\
quarter-tail figure is the greatest, since the planted fault needs to miss its\
row at one condition only." ""
    set rows {}
    set unmet {}
    dict for {name target} $targets {
        set verdict [dict get $verdicts $name]
        set scale [dict get $target scale]
        set limit [format_value [dict get $target limit] $scale]
        set value [format_value [dict get $verdict value] $scale]
        set sign [expr {[dict get $target sense] eq "min" ? "at least" : "at most"}]
        lappend rows [list [dict get $target about] "$sign $limit [dict get $target unit]" \
            "$value [dict get $target unit]" [dict get $verdict condition] [dict get $verdict verdict]]
        if {[dict get $verdict verdict] ne "met"} {
            lappend unmet "$name $value [dict get $target unit] at [dict get $verdict condition]"
        }
    }
    lappend text [table {Target Limit Worst Condition Verdict} $rows] ""
    if {[llength $unmet] > 0} {
        lappend text "Unmet targets, with their best figure over the conditions above:" ""
        foreach line $unmet {
            lappend text "- $line"
        }
        lappend text ""
    } else {
        lappend text "Every target is met at every condition." ""
    }

    lappend text "Gain profile" "------------" ""
    lappend text "Open-loop gain in dB with 7 pF of load, at each output level." ""
    set rows {}
    foreach condition $conditions {
        set name [dict get $condition name]
        lappend rows [concat $name [lmap gain [dict get $ota $name gains] {format %.1f $gain}]]
    }
    lappend text [table [concat Condition [lmap level $output_levels {format "%.1f V" $level}]] $rows] ""
    set rows {}
    foreach condition $conditions {
        set name [dict get $condition name]
        lappend rows [list $name [format %.4f [dict get $figures linearity $name]] \
            [format %.4f [dict get $details $name linearity_offsets]] [format %.3f [dict get $details $name beta]]]
    }
    lappend text "The linearity estimate integrates 1/A over the 11 outputs from 0.5 V to 2.5 V\
and divides by the feedback factor at Cin 10 pF. The second column takes the\
summing-node error directly from the offsets that hold each output level." ""
    lappend text [table {Condition "From the profile (%)" "From the offsets (%)" "Feedback factor"} $rows] ""

    lappend text "Operating point" "---------------" ""
    set rows {}
    foreach condition $conditions {
        set name [dict get $condition name]
        lappend rows [list $name [format_value [dict get $figures pair_gm $name] 1e6] \
            [format_value [dict get $details $name sink_gm] 1e6] \
            [format_value [dict get $details $name sink_effective] 1e6] \
            [format %.3f [dict get $details $name fold]] [format %.3f [dict get $details $name top]] \
            [format_value [dict get $figures ota_current $name] 1e6] \
            [format_value [dict get $details $name supply] 1e6]]
    }
    lappend text "The pair's gm is the sum over one side. The sink columns give one finger's gm\
and its gm with degeneration. The supply current includes the bias branches." ""
    lappend text [table {Condition "Pair gm (uS)" "Sink gm (uS)" "Degenerated (uS)" "Folding node (V)" "PMOS top (V)" "OTA (uA)" "Supply (uA)"} $rows] ""

    set rows {}
    dict for {name needed} [dict get $study pair_needed] {
        lappend rows [list $name [dict get $needed fingers] [format %.1f [dict get $needed chosen_gmid]]]
    }
    lappend text "From the device tables, the pair needs the fingers below on each side for\
500 uS at ss and 85 C at its half of the tail, and gives the gm/Id shown at the\
chosen count. A count of 0 means that no count up to 64 reaches it." ""
    lappend text [table {Condition "Fingers needed" "gm/Id at the chosen count (1/V)"} $rows] ""

    lappend text "Noise budget" "------------" ""
    lappend text "Electrons rms after CDS at Cin 10 pF and Cf 2 pF with the $hold hold option,\
at the noise setting of [kohm [dict get $chosen noise]] kOhm and at the datasheet's\
[kohm [dict get $chosen datasheet]] kOhm, each at the corner's resistance. The OTA\
terms come from .noise of the transistor-level OTA in its integrator\
connection, weighted by 4 sin^2(pi f T) for samples 9 us apart and referred\
through Cf. Each res_xhigh_po of the OTA carries a companion source for the\
thermal noise that the kit's model lacks, and the summing node carries the\
extracted injection bank. The bus term is the line's kT/C with the precharge\
buffer's 1.5 kT/Cb added, and the others are kT/C terms. The last row is the\
crossing." ""
    lappend text [budget_table $study $hold] ""
    set rows {}
    set worst_names [list ss_hot_3.0 [dict get [lindex $crossings 0] name]]
    foreach key {white flicker hold bus mux} {
        set row [list $key [dict get $plan_terms $key]]
        foreach name $worst_names {
            lappend row [format %.0f [dict get $study noise $name $hold noise $key]]
        }
        lappend rows $row
    }
    set row [list total "[dict get $plan_totals ss_hot] at ss_hot, [dict get $plan_totals [dict get [lindex $crossings 0] corner]] at the crossing"]
    foreach name $worst_names {
        lappend row [format %.0f [dict get $study noise $name $hold noise total]]
    }
    lappend rows $row
    lappend text "The plan's terms beside the study's at ss_hot and at the crossing, where the\
budget is worst:" ""
    lappend text [table [list Term "Plan (e)" {*}[lmap name $worst_names {format "%s (e)" $name}]] $rows] ""

    lappend text "Hold capacitance" "----------------" ""
    set rows {}
    set noise_limit [dict get $targets noise_total limit]
    set settle_limit [dict get $targets settling limit]
    dict for {option settings} $hold_options {
        set worst [dict get $study worsts $option]
        lappend rows [list $option [dict get $settings side] [kohm [dict get $settings noise]] \
            [kohm [dict get $settings settle]] [format %.0f [dict get $worst noise]] \
            [microseconds [dict get $worst settle]] \
            [format %.1f [expr {100 * (1 - [dict get $worst noise] / $noise_limit)}]] \
            [format %.1f [expr {100 * (1 - [dict get $worst settle] / $settle_limit)}]] \
            [expr {$option eq $hold ? "chosen" : ""}]]
    }
    lappend text "Each option is one cap_mim_m3_1 of the side given. The 8pF option halves\
every resistor setting, so its track time constants stay those of the 4pF\
option. Its worst noise total is taken over every condition and the crossing,\
its worst settling over every condition at Cin 30 pF. The study takes the option\
whose smaller margin, against [format %g $noise_limit] e and [format %g [expr {$settle_limit * 1e6}]] us, is the greater." ""
    lappend text [table {Option "Side (um)" "Noise setting (kOhm)" "Settle setting (kOhm)" "Worst noise (e)"
        "Worst settling (us)" "Noise margin (%)" "Settling margin (%)" Choice} $rows] ""
    set other [lindex [lmap option [dict keys $hold_options] {expr {$option eq $hold ? [continue] : $option}}] 0]
    if {$other ne ""} {
        lappend text "The budget of the $other option, in the columns of the one above:" ""
        lappend text [budget_table $study $other] ""
    }

    lappend text "Settling" "--------" ""
    lappend text "The transistor-level integrator at Cin [format %g [expr {$settle_cin * 1e12}]] pF and Cf 2 pF\
takes a [format %g $settle_swing] V step at each option's settle setting, and the time is the later of the\
integrator output and the AFT hold capacitor to 0.1% of the step. The quarter\
column cuts the tail to exactly a quarter of its fingers at the chosen option.\
The estimate adds slewing to the longer of the closed-loop pole and the AFT\
branch's slow mode." ""
    set rows {}
    foreach condition $conditions {
        set name [dict get $condition name]
        set row [list $name]
        foreach option [dict keys $hold_options] {
            lappend row [microseconds [dict get $study settles $name $option full]]
        }
        set estimate [dict get $details $name settle_estimate]
        lappend row [microseconds [dict get $study settles $name $hold quarter]] \
            [microseconds [dict get $estimate slewing]] [microseconds [dict get $estimate linear]] \
            [microseconds [dict get $estimate slow]] [microseconds [dict get $estimate total]]
        lappend rows $row
    }
    lappend text [table [concat Condition [lmap option [dict keys $hold_options] {format "%s (us)" $option}] \
        [list "Quarter tail (us)" "Slewing (us)" "Closed-loop pole (us)" "Slow mode (us)" "Estimate (us)"]] $rows] ""
    set quarter [dict get $targets quarter_settling limit]
    set missed [lmap condition $conditions {
        set name [dict get $condition name]
        expr {[dict get $study settles $name $hold quarter] > $quarter ? $name : [continue]}}]
    if {[llength $missed] > 0} {
        lappend text "With an exact quarter of the tail the integrator misses\
[format %g [expr {$quarter * 1e6}]] us at [join $missed {, }], so the planted tail_quarter fault\
fails the settling row there." ""
    } else {
        lappend text "With an exact quarter of the tail the integrator still settles within\
[format %g [expr {$quarter * 1e6}]] us at every condition, so the quieter OTA hides the planted\
tail_quarter fault. The design is kept, and the fault's row stays listed as a miss." ""
    }

    lappend text "Resistor temperature" "--------------------" ""
    lappend text "ngspice leaves res_xhigh_po at its 27 C value at every temperature. The\
second columns carry the model's tc1 and tc2 of the body about 25 C into the\
[kohm [dict get $chosen noise]] kOhm setting with the chosen hold capacitor. The noise\
bandwidth is 1/(4RC), and the settle time is the 7 RC of the plan's track\
phase." ""
    set rows {}
    foreach condition [concat $conditions $crossings] {
        set name [dict get $condition name]
        set track [dict get $details $name track]
        lappend rows [list $name [format %.1f [expr {[dict get $track resistance] / 1e3}]] \
            [format %.1f [expr {[dict get $track corrected] / 1e3}]] \
            [format %.0f [expr {[dict get $track simulated bandwidth] / 1e3}]] \
            [format %.0f [expr {[dict get $track model bandwidth] / 1e3}]] \
            [microseconds [dict get $track simulated settle]] [microseconds [dict get $track model settle]]]
    }
    lappend text [table {Condition "R simulated (kOhm)" "R with tc (kOhm)" "Bandwidth simulated (kHz)"
        "Bandwidth with tc (kHz)" "7 RC simulated (us)" "7 RC with tc (us)"} $rows] ""

    lappend text "Current budget" "--------------" ""
    set rows {}
    foreach condition $conditions {
        set name [dict get $condition name]
        set ota_current [dict get $figures ota_current $name]
        set supply [dict get $details $name supply]
        lappend rows [list $name [format_value $ota_current 1e6] [format_value [expr {$supply - $ota_current}] 1e6] \
            50 10 [format_value [expr {$supply + 60e-6}] 1e6]]
    }
    lappend text "The precharge buffers and the switch drivers are not built yet, so their\
columns carry the plan's figures." ""
    lappend text [table {Condition "OTA (uA)" "Bias (uA)" "Buffers (uA)" "Drivers (uA)" "Total (uA)"} $rows] ""

    lappend text "Mirrors" "-------" ""
    lappend text "The 3 sigma ratio error of each mirror from the kit's threshold mismatch,\
with the gm/Id of a finger (degenerated for the sinks). The least reference\
count column gives the reference fingers that bring the error within 1%, and 0\
where no count up to 64 does." ""
    set rows {}
    foreach condition $conditions {
        set name [dict get $condition name]
        set mirrors [dict get $details $name mirrors]
        lappend rows [list $name [format %.2f [dict get $mirrors sink]] [dict get $mirrors sink_reference] \
            [format %.2f [dict get $mirrors tail]] [dict get $mirrors tail_reference]]
    }
    lappend text [table {Condition "Sinks (%)" "Least sink reference" "Tail (%)" "Least tail reference"} $rows] ""

    lappend text "Switches" "--------" ""
    set rows {}
    dict for {name result} [dict get $study switches] {
        set switch [dict get [switch_choices] $name]
        lappend rows [list $name \
            "[dict get $switch nfingers] x [dict get $switch nwidth]/[dict get $switch nlength]" \
            "[dict get $switch pfingers] x [dict get $switch pwidth]/[dict get $switch plength]" \
            [expr {[dict get $switch ron_max] eq "none" ? "select_pole" : [format %.0f [dict get $switch ron_max]]}] \
            [format %.0f [dict get $result ron]] \
            "[dict get $result ron_condition], [format %.1f [dict get $result ron_level]] V" \
            [format %.1f [expr {[dict get $result charge] * 1e15}]] \
            [expr {[dict get $result met] eq "" ? [dict get $study verdicts select_pole verdict] : ([dict get $result met] ? "met" : "unmet")}]]
    }
    lappend text "On-resistance is the worst over 0.5 V to 2.5 V and all conditions. Charge is\
the largest that the switch releases when it opens. The select switches are judged by the\
target select_pole instead of a limit of their own." ""
    lappend text [table {Switch NMOS PMOS "Limit (Ohm)" "Worst (Ohm)" Where "Charge (fC)" Verdict} $rows] ""
    return "[join $text \n]\n"
}

proc sizing::table_file {tables} {
    set keys {type condition length width gate current density gmid gain vdsat gamma flicker}
    set lines [list [join $keys ,]]
    dict for {type by_condition} $tables {
        dict for {condition by_length} $by_condition {
            dict for {length rows} $by_length {
                foreach row $rows {
                    lappend lines [join [lmap key $keys {
                        expr {[dict exists $row $key] ? [dict get $row $key] : ""}
                    }] ,]
                }
            }
        }
    }
    return "[join $lines \n]\n"
}
