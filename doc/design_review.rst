===================
Design review table
===================

This document holds the findings of *Design review of the channel plan*, with
the fixes that *Column readout channel and layout primitives* now carries,
including finding 22 of the review's later findings, findings 25 to 29 of the
integrator's sizing study, findings 30 to 39 of the review of the study's
results, the extracted banks, the hold switch and the mirrors, and findings 40
to 44 of the review of the revised plan. Every row names the bench, spec row, run or check
that covers it, marked "planned" where that part is not built yet, and the row
of ``signoff/pending`` that keeps it open. The layout primitives, the banks,
the hold switch, the OTA, the integrator and the sizing study exist so far,
so the covering tests of the later stages are planned.

Findings of the review
======================

The fix column ends with the sections of the plan that carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covering test
   * - 1
     - At 85 °C with Cin 10 pF and Cf 2 pF, an unused feedback bit kept its
       top plate on the summing node. The node then carried about 18.5 pF
       and the noise gain was 9.3 instead of 6.5.
     - Serious
     - Every feedback bit has a static select switch on its summing-node
       side, and the noise referral counts the whole summing-node
       capacitance of about 14 pF (*Integrator*).
     - LVS of feedback_bank, whose schematic puts select switches on both
       plates of every bit and tie switches to VREF, with the shorted_unit
       fault that LVS must catch, and spec row feedback_sum_load, which
       measures the load that the bank adds to the summing node at code 0100
       with the unused bits tied off. The integrator's settling and linearity
       benches run the extracted bank at code 0100 with the unused bits tied
       to VREF at every corner and in 40 samples (CI run at f996906, see
       *Integrator*). The noise bench at every corner is planned. Open under
       ``column:spec:noise``.
   * - 2
     - The stated currents gave 14 to 16 nV/√Hz of white noise rather than
       12, because the kit's NMOS thermal noise factor is about 1.3. Flicker
       noise after CDS came to 820 to 1850 e and the kT/C of the bus lines
       was missing, for a total of 1820 to 2380 e against the limit of
       1500 e.
     - Serious
     - The input pair has a gm of at least 500 µS in weak or moderate
       inversion, the white noise is at most 10 nV/√Hz at the hot corner,
       and the NMOS sinks are long and degenerated against flicker noise.
       Bus sampling is part of the budget, which now totals about 1170 e
       (*Integrator*, *Budgets*).
     - The noise budget of the sizing study (``make sizing`` at ed3d3e3) gives 1418 e at ff and
       85 °C and 1256 e at tt and 27 °C, with 1038 e of OTA white noise and
       374 e of flicker at ff and 85 °C (``doc/sizing.rst``). The study's
       white density is 10.6 nV/√Hz, so the 10 nV/√Hz of this fix is missed
       (finding 28). The noise bench and noise_mc are planned, open under
       ``column:spec:noise`` and ``column:spec:noise_mc``.
   * - 3
     - A .noise analysis through a conducting nfet_g5v0d10v5 switch returns
       NaN or reads about 10% low. At a VREF of 0.5 V a transmission gate
       conducts through its NMOS device alone.
     - Serious
     - The noise bench rejects a NaN or negative contribution, takes the
       switched-capacitor kT/C terms from the extracted capacitances and
       measures at the channel output. It is compared once with a transient
       run (*Verification*).
     - Noise bench (planned) and its single comparison with a transient run
       through the reset at tt and the slowest hold setting (planned). Open
       under ``column:spec:noise``.
   * - 4
     - RSTS released the BEF capacitor at 2 µs and BEF sampled at 3 µs. At
       200 kΩ with the resistors high and the die cold, 42% of the reset
       step stayed uncancelled, including the offset, the reset injection
       and 2600 to 3500 e of frozen reset noise.
     - Serious
     - RSTS opens before RST, and BEF tracks the reset level for 8 µs, at
       least seven time constants of the slowest hold setting at that corner
       (*Timing*, *Sample and hold*).
     - Transient run through the reset at 200 kΩ and ss cold (planned), and
       spec row offset on the row bench (planned). Open under
       ``column:spec:offset`` and ``unbuilt:cell:sample_hold``.
   * - 5
     - With a single sample path, readout cannot overlap the next
       acquisition. The hold capacitors are cleared at the start of each
       row, which leaves room for only three readout slots.
     - Serious
     - This release acquires first and then reads 32 slots of 1 µs through
       one port. The row period is 54 µs and the supply current is averaged
       over the whole row (*Timing*).
     - Row bench over a whole row, spec rows offset and current (planned).
       Open under ``column:spec:offset`` and ``column:spec:current``.
   * - 6
     - A fixed test charge of 4 pC drives the output to 2.8 V at capacitor
       low and a 3.0 V supply, where the PMOS output stack has a gain of
       about 30 and the error is 1.2%. At capacitor high the same charge
       falls short of the full output swing.
     - Serious
     - The linearity charges come through a cap_mim_m3_1 test capacitor and
       are scaled to 2.0 V of output at each corner. The settling step and
       the crosstalk full scale are scaled the same way (*Verification*).
     - Spec rows linearity and settling at every corner and both supplies,
       whose benches step a cap_mim_m3_1 test capacitor and scale the step by
       a first run so that the output moves 2.0 V at that corner (CI run at
       f996906, 0.0247% and 2.60 µs at worst, see *Integrator*). The
       crosstalk full scale is planned, open under
       ``column:spec:crosstalk``.
   * - 7
     - Plain cascodes cannot reach 82 dB of open-loop gain at the bottom of
       the output range. At ss they give 65 to 77 dB at most.
     - Moderate
     - The gain target is a profile, at least 80 dB from 0.7 V to 2.3 V of
       output and at least 60 dB at both ends of the range. Over the swing
       this leaves about 0.02% of linearity error (*Integrator*,
       *Budgets*).
     - The gain sweep of the sizing study (``make sizing`` at ed3d3e3) at every condition. At ss
       and VDD 3.0 V the sized OTA gives 56.8 dB at 0.5 V and 75.4 dB at
       0.7 V at 85 °C, short of the profile at both, and integrating the
       profile over 11 outputs gives at most 0.036% of linearity error
       (``doc/sizing.rst``). Spec rows linearity and linearity_mc hold the
       drawn integrator to 0.1% over 11 charges at Cin 10 pF, and give at
       most 0.0247% at ss_hot and 3.3 V and 0.0151% over 40 samples (CI run
       at f996906), so the profile is enough for linearity. The OTA's gain
       rows stay open under ``column:spec:ota_gain_mid`` and
       ``column:spec:ota_gain_ends``.
   * - 8
     - A dark row returns 405 fC in steady operation and 800 fC on the first
       row after a DC start. A 5-bit injection bank swung by VDD gives either
       steps of 30 to 33 fC or only 184 fC of range, never both.
     - Serious
     - An 8-bit bank of minimum units swings from a reference VINJ, with a
       step of at most 10 fC at every corner and a range of at least 1.0 pC
       at capacitor low. Every bench runs a warm-up row first, and a trim
       search that ends on an end code fails (*Integrator*, *Pixel model*).
     - LVS of injection_bank, and spec rows injection_step (at most 10 fC),
       injection_monotonic and injection_range (at least 1.0 pC) at every
       corner and both supplies. LVS of the integrator, which holds the bank
       with its eight drivers that step the selected bits from VINJ to VSS
       (CI run at f996906). The row bench at every corner and the
       no_injection fault, which must fail spec row offset, are planned. Open
       under ``column:spec:offset`` and ``unbuilt:fault:no_injection``.
   * - 9
     - The default gmin of ngspice against the 1 TΩ off-resistance of the TFT
       puts the pixel node at -1.75 V at DC, so the first transfer looks like
       a signal of 0.75 V.
     - Moderate
     - Each bench sets the pixel node to VREF with ``.ic`` and no ``uic``,
       and fails unless the node is within 1 mV of VREF before the TFT turns
       on (*Pixel model*).
     - A bench case that leaves the pixel node free and must fail (planned).
       Open under the ``column:spec`` rows whose benches model the pixel,
       first ``column:spec:offset``.
   * - 10
     - CI took 70 to 80 s of simulation per sample, 3.6 to 5.2 s of it for
       loading the models at each ngspice start. That came to 47 to 50
       minutes on 2 cores before any extraction.
     - Moderate
     - The offset and current rows share one bench, the row bench. Each
       issue that adds a bench measures the whole CI on the same machine,
       and the short forms are bounded by count (*Verification*,
       *CI budget*).
     - CI time recorded with each bench as it is added (planned). Open under
       each ``column:spec`` row until its bench and its CI figure exist.
   * - 11
     - With every channel read within a 16 µs row, precharge gets 0.25 µs,
       and a buffer of 25 µA cannot pull a bus line through 2 V in that
       time.
     - Moderate
     - Precharge gets 0.5 µs in the sequential row, and each buffer sinks
       and sources at least 16 µA (*Timing*, *Precharge and mux*).
     - Row bench with the bus starting at full scale, spec row offset
       (planned). Open under ``column:spec:offset`` and
       ``unbuilt:cell:precharge``.
   * - 12
     - With the higher gm of fix 2, a tail cut to a quarter might still
       settle within 5 µs if gm did not follow the current, and the planted
       fault would then pass its row. The case came up while fix 2 was
       applied.
     - Moderate
     - The input pair works in moderate inversion at the gm/Id that the
       thick-oxide device gives, about 14.5 V⁻¹ for each side at ss and
       85 °C in the sizing study (725 µS from 50 µA), so gm follows the tail
       current. The tail is drawn in 20 fingers, so that the fault removes
       exactly three quarters of them. The design is not made weaker to let
       the fault fail (*Integrator*, *Budgets*).
     - The settling transients of the sizing study at every condition. With
       an exact quarter of the tail the integrator settles in 4.76 µs to
       6.86 µs at Cin 30 pF and 25 kΩ, against 1.85 µs to 2.61 µs for the
       sized tail, so the fault was expected to fail the settling row at
       every corner but ff_cold (findings 29 and 31). The tail_quarter fault entry
       draws 5 of the 20 fingers in the schematic and the layout, and the
       extracted integrator then settles in 4.74 µs to 7.00 µs, so the
       fault fails spec row settling at tt, ss_hot, ss_cold and ff_hot (CI
       run at f996906, see *Integrator*).
   * - 22
     - During the transfer the AFT branch, a hold resistor and 4 pF, loads
       the OTA, and with select switches on the summing-node side only, the
       unused feedback units load it with 6.2 pF more. The branch forms a
       slow mode of time constant Ch(R + 1/(gm·β)), which at 200 kΩ, ss,
       -20 °C and Cin 30 pF lasts 1.27 µs from 8.9% of the step, so 5.7 µs
       to 0.1%.
     - Serious
     - Unused feedback bits leave the output as well as the summing node.
       The rows are judged at named hold settings, settling at Cin 30 pF at
       25 kΩ, measured at the integrator output and the AFT hold capacitor,
       and noise and linearity at Cin 10 pF at 200 kΩ (*Sample and hold*,
       *Budgets*).
     - Spec rows settling and settling_mc on the extracted integrator with a
       bench load of a 25 kΩ res_xhigh_po and the 44.57 µm hold capacitor,
       the later of the output and the load capacitor. The capacitor is the
       later at every corner. The worst time is 2.60 µs, at ff_hot and
       3.0 V, and the time at ss_cold and 3.0 V is 2.04 µs (CI run at
       f996906). The tail_quarter fault
       runs at the same setting. The hold stage that replaces the bench load
       is planned, open under ``unbuilt:cell:sample_hold``.

Findings of the sizing study
============================

Findings 25 to 29 came from the first runs of the sizing study. Findings 30
to 39 came from a review of its results, of the extracted banks, of the hold
switch and of the mirrors, and findings 40 to 44 from a review of the revised
plan. The figures below are those of ``make sizing`` and ``make folding`` at
caeacfa, printed in *Integrator sizing study* and *Folding schemes*, unless a
row names another run. No limit or target was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covering test
   * - 25
     - With sinks of 60 µA under a tail of 80 µA, the start run found the
       OTA in unity feedback at VREF 2.33 V off its input at ss, -20 °C and
       3.3 V. That operating point holds a sink's source at 122 kV. The
       kit's res_xhigh_po loses resistance as the voltage across it grows,
       and turns negative beyond about 100 V, so ngspice finds a solution
       there. A run of the same netlist with plain resistors of the same
       value, which is not kept, found no such state at any condition.
     - Serious
     - The start run prints every internal node and refuses a solution with
       a node outside the supply, and starts the sinks' sources at their
       level. The sinks carry 65 µA under a tail of 100 µA, and an NMOS
       diode on each folding node takes a steered pair's excess current, so
       the pair and the tail stay in saturation.
     - Target start at every condition, and the tests
       sizing-latch-sinks-short, sizing-latch-chosen and sizing-off-rails-*
       in ``tests/sizing_tests.tcl``.
   * - 26
     - pfet_g5v0d10v5 cascodes of 1.5 µm or 2 µm length carry an
       impact-ionisation substrate current. With 2 µm it is about 76 nA a
       finger at 1.6 V, ff and -20 °C, the OTA's output resistance falls to
       0.76 MΩ and its gain at 1.5 V of output to 54 dB. With 1.5 µm the
       gain at 0.5 V of output falls to 43 dB at ff and 85 °C. Lengths of
       1 µm and 4 µm show no such current. These came from runs of the
       study's gain deck with the cascode length changed, which are not
       kept.
     - Serious
     - The PMOS cascodes are 1 µm long.
     - The gain profile of the sizing study at every condition and output
       level.
   * - 27
     - The kit's res_xhigh_po shows no temperature change in simulation
       (34.51 kΩ at 85 °C and 34.52 kΩ at -20 °C for one resistor at ss).
     - Moderate
     - Corrected by finding 31.
     - The passives run and the resistor temperature table of the sizing
       study.
   * - 28
     - The first sizes gave 10.6 nV/√Hz at ff and 85 °C against 8, with the
       degenerated sink gm at 0.81 of the pair's.
     - Moderate
     - Corrected by findings 30 and 40, which set the target at 9 nV/√Hz
       with resistor noise counted. Sinks under the tail leave each output
       branch 15 µA, and the OTA gives 8.09 nV/√Hz at ff_hot_3.0 with a
       degenerated sink gm of 0.367 of the pair's.
     - Targets white_noise, sink_ratio and noise_total of the sizing study.
       The noise row and its bench are planned, open under
       ``column:spec:noise``.
   * - 29
     - The quarter-tail integrator settled in 4.29 µs at ss and -20 °C, so
       the fault seemed to pass the settling row.
     - Moderate
     - Corrected by finding 31.
     - The settling transients of the sizing study.
   * - 30
     - The kit's res_xhigh_po gives no thermal noise in ngspice, since its
       body is an expression of its own voltage. A 25.56 kΩ unit reads
       1.50 nV/√Hz across itself at 27 °C against 20.58 nV/√Hz. The
       sizes of ed3d3e3 give 12.53 nV/√Hz at ff_hot_3.0 with their
       resistors' noise counted, in a run that is not kept, against 10.6.
     - Serious
     - Every noise deck of the study gives each res_xhigh_po a companion,
       a plain resistor of the corner's value on an open node driving a
       transconductance of 1/R across the kit resistor. It adds 4kT/R and
       nothing at DC. The OTA target is 9 nV/√Hz with resistor noise
       counted.
     - The tests sizing-companion-noise (20.66 nV/√Hz against 20.58),
       sizing-companion-absent and sizing-companion-double, whose planted
       companion of twice the resistance reads 29% low and fails.
   * - 31
     - With no temperature coefficient in simulation the slowest settling is
       at the hot corners, which the study did not settle. Its quarter was
       4 of 14 tail fingers.
     - Serious
     - The study settles the integrator at every condition, for the design
       and for an exact quarter of the tail, which has 20 fingers. The
       model's tc1 and tc2 of the body are carried through the 200 kΩ
       setting's noise bandwidth and 7 RC settle time in a second column.
       At 85 °C they lower the setting by 7.8%, at -20 °C they raise it by
       7.2%, and the 7 RC time at ss_cold with them is 7.73 µs against the
       plan's 8 µs track phase.
     - Targets settling and quarter_settling at every condition, and the
       resistor temperature table of the sizing study. The test
       sizing-temperature-factor checks the factor against its hand value.
       Spec row settling on the extracted integrator at every corner and
       both supplies, 2.60 µs at worst at ff_hot and 3.0 V, and the
       tail_quarter fault, which that row catches at 8 of 10 conditions
       (CI run at f996906).
   * - 32
     - The budget left out the precharge buffers' own noise on their bus
       lines.
     - Moderate
     - The bus term counts the line's kT/Cb with 1.5 kT/Cb more for the
       buffer, 483 e at ss_hot_3.0 against the plan's 480 e.
     - The study's noise budget and the test sizing-bus-charge. The buffer's
       own noise figure is planned, open under ``unbuilt:cell:precharge``.
   * - 33
     - The plan judged noise at the 100 kΩ setting and counted one sample
       of the OTA's white noise.
     - Serious
     - The study judges the budget at the 200 kΩ setting after CDS, with
       the OTA's noise weighted for two samples, and prints the 100 kΩ
       setting beside it for the datasheet.
     - Target noise_total and the noise budget table of the sizing study.
   * - 34
     - The summing node's injection bank was taken from its schematic
       units, 1.92 pF at ff, where the extracted bank gives 2.52 pF.
     - Moderate
     - The passives run and the integrator decks include the extracted
       injection_bank netlist with its bottom plates at VSS. It loads the
       summing node with 2.52 pF at ff_hot and 3.47 pF at ss_hot.
     - The passives run of the sizing study, which ``make sizing`` gives
       the bank extracted from its layout.
   * - 35
     - The fold mirror's 1% budget was derived for 40 µA sinks and a 10 µA
       branch, not for the OTA's sizes, and its four recorded attempts varied
       only area at a 5 µA reference and a ratio of 1 to 8. The row was
       marked as a stretch row, so it gated nothing and was missing from
       ``signoff/pending``.
     - Moderate
     - The row keeps its 1% limit and gates the sign-off again, and no longer
       claims to be out of reach. The signoff run at 935d1bf gives -1.60% and
       +1.65% at 3 sigma over 40 samples. The mirror is redrawn at the OTA's
       sizes with the OTA, where degeneration and a larger reference current
       are tried as well as area.
     - Spec row fold_mirror_ratio_mc, open under
       ``column:spec:fold_mirror_ratio_mc`` with its best figure.
   * - 36
     - A dummy whose vias to the body track are removed still passed the
       layout check ("32 tied dummies" in input_pair) and LVS, because the
       check asked only that gate, source and drain share one net, and
       netgen drops such a device.
     - Serious
     - The layout check requires the net of every tied dummy to be the body
       net of its ring, the well or substrate that the ring's taps join. It
       also requires the top cell to carry the file's name and to land in
       the class that ``layout/reference/classes.txt`` states for it, since
       load_mirror's GDS saved as input_pair.gds had passed as a mirror.
     - The cases floating input_pair and fold_mirror of
       ``tests/layout_check.tcl``, built in a copy of the tree with the
       planted patch ``tests/cases/layout_floating_dummy.patch``, and the
       renamed and class table cases of the same suite.
   * - 37
     - The hold switch bend row read the pedestals at 0.5 V, 1.5 V and 2.5 V
       only, and missed a larger deviation at 1.9 V.
     - Minor
     - The bench reads the pedestal at 11 levels from 0.5 V to 2.5 V, and the
       row takes the deviation of larger magnitude from their least-squares
       line. The signoff run at 935d1bf gives -0.22 mV to 0.25 mV over the
       corners and both supplies against 0.8 mV.
     - Spec row hold_switch_bend, and the tests hold-bend-* of
       ``tests/bench_logic.tcl``, among them a dip at 1.9 V alone that the
       three levels did not see.
   * - 38
     - The feedback ratio row divided each bit by the share of all four
       bits, so a most significant bit 2.1% heavy read as 0.98%.
     - Minor
     - Bits 1 to 3 are each judged against their unit count times bit 0, the
       one-unit bit, measured through its switches in the same way. The
       signoff run at 935d1bf gives 0.09% to 0.12% against 1%.
     - Spec row feedback_ratio, and the tests feedback-* of
       ``tests/bench_logic.tcl``, among them feedback-top-bit, which reads
       the heavy bit at 2.1%.
   * - 39
     - Two 2 pF bus lines read at full bandwidth set a floor of about 770 e
       from the hold and MUX terms whatever the hold capacitance, so the
       700 e stretch row cannot be met by this channel.
     - Minor
     - The stretch row noise_stretch stays printed and unmet. The datasheet
       states the floor and the readout bandwidth that would lower it.
     - Stretch row noise_stretch, measured once the noise bench exists, and
       the datasheet, open under ``column:spec:noise`` and
       ``unbuilt:doc:datasheet``.
   * - 40
     - The budget was taken at capacitor low, where every kT/C term through
       Cf is smallest.
     - Serious
     - The budget is printed at every condition and at the crossing of ss,
       85 °C, resistor low and capacitor high. It totals 1294 e at
       ss_hot_3.0 and 1337 e at the crossing against 1500 e. The study
       chooses the 4 pF hold option, whose smaller margin is 10.9% of the
       noise limit, over 8 pF with halved settings, whose smaller margin is
       8.8% of the settling target.
     - Target noise_total and the hold capacitance table of the sizing
       study. The crossing itself is still open under
       ``unbuilt:study:crossings`` for the channel's benches.
   * - 41
     - A conducting nfet_g5v0d10v5 switch gives NaN in .noise.
     - Serious
     - The study's noise decks hold no switch, since the hold branch's
       resistor is noiseless and its kT/C is counted apart. The noise bench
       replaces each conducting switch by a plain resistor at its operating
       point, as the plan asks.
     - Noise bench and its test with a planted NaN (planned), open under
       ``column:spec:noise``.
   * - 42
     - ngspice 45 has no device noise in a transient, so a transient
       cannot check the noise figures.
     - Serious
     - The study takes noise from .noise alone and compares its CDS
       weighting with hand arithmetic in its tests. The noise bench's
       second route is a .noise run of each track network.
     - The tests sizing-refer-white and sizing-refer-flicker. The noise
       bench's comparison is planned, open under ``column:spec:noise``.
   * - 43
     - Whole rows and linearity cycles at about 0.3 s of CPU per simulated
       microsecond would take CI past 60 minutes on 2 cores.
     - Serious
     - The sized OTA in its integrator over one row window is timed at tt
       and ss_hot, and *CI time* projects the five channel benches from it.
     - ``make row-timing`` and its record in *CI time*.
   * - 44
     - The companion's expected value was given as 23.4 nV/√Hz for a
       25.56 kΩ unit, which fits about 33 kΩ.
     - Minor
     - The companion test expects 20.6 nV/√Hz at 27 °C.
     - The test sizing-companion-noise.

The study still leaves four targets unmet. The gain from 0.7 V to 2.3 V
reaches 74.7 dB at ss_hot_3.0 against 80 dB, and the gain at 0.5 V 58.5 dB
against 60 dB, since the sinks and the NMOS cascodes share the 0.5 V floor.
Less degeneration leaves the sinks more headroom but raises their gm. In runs
of the study's decks that are not kept, 18 kΩ gave 60.3 dB at 0.5 V and
76.2 dB at 0.7 V at ss_hot_3.0, with a sink ratio of 0.406 at ff_hot_3.0.
The 3 sigma ratio error of the mirrors is 3.64% at ff_cold_3.0 against 1%,
because each mirror has one reference finger at the 5 µA of the channel's
IBIAS. The hold capacitor's two samples give 662 e at ss_hot_3.0 against the
plan's term of 660 e. Two samples of 4.48 pF through 2.26 pF at 85 °C, the
plan's own figures, come to 663 e, so the term misses only by the plan's
rounding. *Folding schemes* compares the chosen sinks under the tail with sinks
above it, degenerated or long.

Findings of the OTA build
=========================

Findings 45 to 47 came from drawing the OTA of *Folded-cascode OTA* and from
redrawing its mirrors at its sizes. The mirror figures are those of
``signoff sim`` runs of the bench kept as
``doc/attempts/mirror_ratio_ota_sizes.sp``, made on the working tree before
1966128 and recorded in ``doc/attempts``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 45
     - The study's NMOS cascode finger of 40 um puts the middle of its
       diffusion 20 um from the nearest p-tap, and Magic's rules report
       LU.2 (at most 15 um) on the drawn OTA.
     - Moderate
     - The study takes fingers of 20 um, twice as many, with the same total
       width and a replica of two fingers.
     - DRC of ``ota`` in ``signoff run``.
   * - 46
     - Redrawn at the OTA's sizes without cascodes, fold_mirror misses
       fold_mirror_ratio at every corner, 25.3% at ss_hot. Its reference sits
       about 1.0 V above its source, while the folding nodes keep the sinks
       near the triode region, so the sinks give 5.0% less than 13 times the
       reference at tt at 0.27 V, and 19.1% less at 0.175 V. Degeneration,
       a second reference finger and four times the area leave this in place.
       A sink reference under a cascode of the folding level gave the ratio
       exactly, but in a run of ``benches/ota.sp`` on that variant, which is
       not kept, the OTA's least middle gain fell to 67.6 dB at ff_hot and
       its phase margin went unmeasured at ss_hot.
     - Serious
     - The signed-off fold_mirror stays the cascoded 1:8 mirror, and the OTA
       keeps the study's sinks. The sinks' headroom goes back to the sizing
       study, with the folding level and the reference's drain voltage as
       its variables.
     - fold_mirror_ratio on the cascoded mirror, the records in
       ``doc/attempts``, and ``column:spec:fold_mirror_ratio_mc``.
   * - 47
     - Redrawn at the OTA's sizes, 3:3 units of 10 um by 2 um, load_mirror
       misses load_mirror_ratio_mc with -5.3% to +5.4% at 3σ on its
       extracted netlist, about 2% at 1σ.
     - Moderate
     - The signed-off load_mirror stays at 6:6 units of 24 um by 19.5 um. In
       the OTA the same spread moves the output branch, which CDS removes
       as offset, and the PMOS mirror's area goes back to the sizing study
       with the sinks.
     - load_mirror_ratio_mc on the signed-off cell.

Open and clear items
====================

One case was raised in the review without numbers and is left to the design of
the channel. A pixel driven over range, at 4.5 to 5 pC, may leave a bus line
above the top of the output range just before a dark channel is read. The bus
is driven by the precharge buffers, whose row ``unbuilt:cell:precharge`` is
still open.

The review found the following items clear. The polarity of the signal and of
the injection is correct, and the PMOS input pair stays saturated with its
inputs at VREF. The transmission gate resistance stays between 1.3 kΩ and
6.4 kΩ across the output range at ss, -20 °C and the low supply. Hold-node
leakage at ff and 85 °C moves a held level by about 15 µV over 30 µs. The
reset phase is stable, and the capacitor arrays fit the width of the channel.
