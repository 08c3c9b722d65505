===================
Design review table
===================

This document holds the findings of *Design review of the channel plan*, with
the fixes that *Column readout channel and layout primitives* now carries,
including the review's later findings 13 to 24 and findings 25 to 29 of the
integrator's sizing study. Every row names the bench, spec row, run or check
that covers it, marked "planned" where that part is not built yet, and the row
of ``signoff/pending`` that keeps it open. Only the layout primitives
(differential pair, cascode mirror, capacitor array, transmission gate and
guard rings) and the sizing study exist so far, so most covering tests are
planned.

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
       with the unused bits tied off. The noise bench at every corner is
       planned. Open under ``column:spec:noise``.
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
     - Linearity bench at ff cold and ss hot (planned). Open under
       ``column:spec:linearity``, and under ``column:spec:settling`` and
       ``column:spec:crosstalk`` for the scaled step and full scale.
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
       (``doc/sizing.rst``). The linearity bench is planned, open under
       ``column:spec:linearity``.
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
       corner and both supplies. The row bench at every corner and the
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
     - The input pair works in weak or moderate inversion with a gm/Id of at
       least 20 V⁻¹, so gm follows the tail current. The design is not made
       weaker to let the fault fail (*Integrator*, *Budgets*).
     - The settling transient of the sizing study (``make sizing`` at ed3d3e3) with the tail cut
       to a quarter settles in 4.29 µs at ss, -20 °C, Cin 30 pF and 25 kΩ,
       inside the 5 µs of the row, against 1.92 µs for the sized tail. At
       these sizes the planned fault would therefore pass the settling row
       (finding 29). The fault entry is planned, open under
       ``unbuilt:fault:tail_quarter`` and ``column:spec:settling``.

Later findings
==============

Findings 13 to 24 came after the first review. Findings 13 to 16 come from a
second reading of the plan, 17 to 21 from single-device sweeps and from runs
on the extracted first cells with mismatch, and 22 to 24 from arithmetic and a
behavioural model of the integrator. The plan carries each fix, and no limit
or corner was eased. Where a part is not built, the covering test is marked
planned and the fix is the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covering test
   * - 13
     - No bench read a bright channel through the precharge buffer and mux.
       A buffer that clips at 2.0 V at VDD 3.0 V leaves its line at 2.0 V,
       and MUX with 4 pF of hold capacitance ends it at 2.33 V for a held
       level of 2.5 V, 8% of full scale low, while every row passed.
     - Serious
     - Linearity is measured on the bus lines after PC and MUX for all 11
       charges, each line starting at the opposite end of the range to its
       held level, against the unchanged limit of 0.1% (*Verification*).
     - Linearity bench read at the bus lines at every corner (planned).
       Open under ``column:spec:linearity`` and ``unbuilt:cell:precharge``.
   * - 14
     - The row bench searched the injection code with the bus at full scale
       and reported the residual in the same state, so a buffer memory error
       of 90 mV, 30 mV after MUX, was trimmed away, and a dark channel read
       after another dark one would show -30 mV.
     - Serious
     - The code is searched with the bus starting at the dark level and then
       held, and the residual of larger magnitude with the bus starting dark
       and starting at full scale is reported (*Verification*).
     - Row bench, spec rows offset and offset_mc (planned). Open under
       ``column:spec:offset`` and ``column:spec:offset_mc``.
   * - 15
     - One code serves every channel of a chip, because the channel has no
       code latch, but the row bench searched a code for each mismatch
       sample. Channels at +30 mV and -30 mV each trimmed to about ±2.5 mV,
       while one shared code leaves them 60 mV apart.
     - Serious
     - The code is searched once for each corner and supply on the netlist
       without mismatch and held for all mismatch samples (*Integrator*).
     - Row bench over the mismatch samples, spec row offset_mc (planned).
       Open under ``column:spec:offset_mc``.
   * - 16
     - The comparator was judged only at mid range, where its complementary
       input pairs average their offsets. With 6 mV at 3σ in each pair the
       mid-range offset is 4.2 mV, near VREF only the PMOS pair conducts, and
       a comparator with a dead PMOS pair could pass.
     - Serious
     - In every sample the slow ramp runs around 0.5 V, 1.5 V and 2.5 V, the
       offset of largest magnitude is reported with its sign, and a level
       without a trip fails (*Verification*).
     - Comparator bench, spec row comparator_offset (planned). Open under
       ``unbuilt:cell:comparator``.
   * - 17
     - The plan asked for a gm/Id of at least 20 V⁻¹ in the input pair, but
       pfet_g5v0d10v5 at W/L = 800 gives 16.4 V⁻¹ to 18.5 V⁻¹ at 85 °C, and
       20 V⁻¹ at 85 °C needs a W/L of about 5000.
     - Moderate
     - The pair is sized for 500 µS at ss and 85 °C, with margin, at the
       gm/Id that the device gives, which takes a tail of 55 µA to 62 µA. The
       OTA's budget rises to 170 µA and the channel's to 250 µA, against
       300 µA (*Integrator*, *Budgets*).
     - The device tables of the sizing study (``make sizing`` at ed3d3e3). At 35 µA a side the
       tables ask for 21 fingers of 10 µm by 1 µm on each side for 500 µS
       at ss and 85 °C, and the chosen 24 fingers give a gm/Id of
       14.7 V⁻¹ there. The transistor-level OTA gives 513 µS at that corner.
       Spec row current is planned, open under ``column:spec:current``.
   * - 18
     - The first folding sinks, 16 one-finger devices of 8 µm by 2 µm at
       40 µA, had 470 µS to 554 µS of gm, about the pair's, so with the
       kit's NMOS thermal factor of about 1.3 the pair and sinks alone gave
       about 12.5 nV/√Hz at 85 °C against 10.
     - Serious
     - The sinks are long and in strong inversion, with a gm well under half
       the pair's, and degenerated where the 0.5 V output floor allows. The
       noise row still closes at 12.5 nV/√Hz, about 1310 e, so this is
       margin rather than a lost row (*Integrator*).
     - The operating points of the sizing study (``make sizing`` at ed3d3e3). The sinks are
       degenerated by 20 kΩ a finger, but with 0.26 V to 0.35 V at the
       folding nodes their degenerated gm is still 0.81 of the pair's at ff
       and 85 °C, against the study's reading of "well under half" as 0.4
       (finding 28). The OTA's noise figure and the noise bench are planned,
       open under ``column:spec:noise``. The fold_mirror of this release
       does not follow the study's sizes yet.
   * - 19
     - The mirror ratio rows ran without mismatch. With 30 seeds at 27 °C the
       fold mirror's outputs were off by 2.4% at 1σ, worst -7.4%, and the
       load mirror's by 1.75%, worst -4.35%, because each reference was one
       small unit.
     - Serious
     - The mirror ratio rows also run 40 mismatch samples judged at 3σ, and
       the reference devices get the area that the 1% ratio budget needs
       (*Integrator*).
     - Spec rows fold_mirror_ratio_mc and load_mirror_ratio_mc, 40 samples
       at tt judged at 3σ, beside the corner rows, with the fold outputs swept
       from 0.35 V. load_mirror meets its row with six reference fingers of
       24 µm by 19.5 µm. fold_mirror reaches -1.60% and +1.65% extracted with
       two reference fingers of 24 µm by 11.5 µm, and its row stays unmet.
       Four recorded attempts in ``doc/attempts`` show that the row is met
       only by a cell 1.34 mm tall, so the row is printed as a stretch row
       with those records. The ``[[spec]]`` rows are in
       ``signoff/column.toml``.
   * - 20
     - The first pair and mirror straps were not mirrored. Extracted,
       drain_a to source was 36.5 fF against 29.0 fF for drain_b, and
       drain_b to gate_a 7.6 fF against 1.0 fF for drain_a to gate_b.
     - Moderate
     - The two nets of a matched pair get straps at mirrored offsets, so each
       sees the same wiring (*Layout primitives*).
     - ``tests/coupling.tcl`` in ``make test``, on the netlists that
       ``signoff extract`` writes for input_pair, fold_mirror and load_mirror,
       with the tolerance and its reason under *Matched wiring* in
       ``doc/primitives.rst``. The pair's largest difference is now 0.02 fF,
       and drain_b to gate_a meets drain_a to gate_b at 1.11 fF and 1.09 fF.
   * - 21
     - The bench checks compared copies of the pair and mirror benches with
       figures pasted into them, so a sign flip of the pair bench's gate
       drive and a mirror ratio of 4 in place of 8 both left them passing.
     - Serious
     - Each second-route check runs the bench that signoff runs, through
       ``signoff sim``, and compares its live figure with the second route
       (*Verification*).
     - ``tests/bench_checks.tcl`` in ``make test``, with two deliberate test
       bugs, ``tests/cases/bench_pair_sign.patch`` and
       ``tests/cases/bench_mirror_ratio.patch``, each applied to a copy and
       each making its check fail.
   * - 22
     - During the transfer the AFT branch, R and 4 pF, and 6.2 pF of unused
       feedback units on the output loaded the OTA. The branch forms a slow
       mode Ch(R + 1/(gm·β)), which at 200 kΩ, ss, -20 °C and Cin 30 pF
       lasts 1.27 µs and starts at 8.9%, so settling to 0.1% took 5.7 µs,
       and 4.4 µs to 4.6 µs at 100 kΩ against the plan's 3.5 µs.
     - Serious
     - Unused feedback bits leave the output as well as the summing node.
       Rows are judged at named hold settings, settling at Cin 30 pF and
       25 kΩ at the integrator output and the AFT hold capacitor, noise and
       linearity at Cin 10 pF and 100 kΩ, and the settling budget counts the
       slow mode at 4.2 µs in all (*Integrator*, *Budgets*).
     - LVS of feedback_bank, whose schematic has select switches on both
       plates of every bit, and spec row hold_switch_ron, whose limit of a
       tenth of 25 kΩ keeps the slow mode within 10%. The sizing study
       (``make sizing`` at ed3d3e3) estimates 1.57 µs at ss, -20 °C, Cin 30 pF and 25 kΩ, with
       the slow mode starting at 45% of the step and taking 1.43 µs to
       0.1%, and its transistor-level transient settles the output and the
       AFT hold capacitor in 1.92 µs. The settling bench and the
       tail_quarter fault are planned, open under ``column:spec:settling``
       and ``unbuilt:fault:tail_quarter``.
   * - 23
     - The noise budget took the hold resistor at its cold value with hot
       kT, and counted 1.2 pF for the injection bank, while the kit's
       smallest MIM unit of 2 µm by 2 µm gives 2.4 pF to 2.9 pF for 255
       units. At ff and 85 °C the white term is about 970 e at 10 nV/√Hz,
       and the MUX switch's noise adds about 620 e, about 1410 e in all
       against 1500.
     - Moderate
     - The budget is taken at ff and 85 °C with the real bank and the MUX
       term, the OTA white-noise target is 8 nV/√Hz for about 1290 e in all,
       and VINJ lies between 0.52 V and 0.89 V so that 2 µm units meet both
       the step and the range (*Integrator*, *Budgets*).
     - Spec rows injection_step and injection_range at VINJ 0.7 V on the
       extracted injection_bank, at every corner and both supplies. The
       injection bench's own measure of the bank's load on the summing node
       gives 2.52 pF at ff to 3.47 pF at ss, above the plan's 2.9 pF at
       capacitor high (``doc/primitives.rst``). The noise split of the
       sizing study (``make sizing`` at ed3d3e3) puts 255 units of the kit's 2 µm MIM capacitor on
       the summing node and takes the budget at ff and 85 °C, with the hold
       resistor at its low corner. The noise bench at ff hot is planned,
       open under ``column:spec:noise``.
   * - 24
     - Each sign-off run is one sample and keeps its mismatch, so a bisection
       over 8 code bits at every corner and sample would add about 33 CPU
       minutes and take CI past 60 minutes on two cores.
     - Moderate
     - Codes are found on the netlist without mismatch by two runs and an
       interpolation, written by a make target into a committed table, and
       confirmed by the corner rows (*Integrator*, *CI budget*).
     - CI time on two cores, recorded in ``doc/ci.rst`` with each bench, and
       the corner rows' code check on the row bench (planned). Open under
       ``column:spec:offset``.

Findings of the sizing study
============================

Findings 25 to 29 come from the runs of the sizing study (``make sizing`` at ed3d3e3), whose
figures are in ``doc/sizing.rst``. No limit or target was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covering test
   * - 25
     - With sinks of 60 µA under a tail of 80 µA, a fully steered pair
       lifts its folding node to the tail and the output stage turns off.
       The OTA in unity feedback at VREF then has a second operating point,
       2.33 V off its input at ss, -20 °C and 3.3 V.
     - Serious
     - Each sink carries 80 µA against a tail of 70 µA, so the OTA's current
       is twice a sink's, 160 µA.
     - Target start of the sizing study, which solves the OTA in unity
       feedback from the latched state at every condition, and the tests
       sizing-latch-sinks-short and sizing-latch-chosen in
       ``tests/sizing_tests.tcl``.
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
     - The plan has res_xhigh_po fall by about 15% from 27 °C to 85 °C and
       rise by about 12% at -20 °C. The kit's model gives 34.51 kΩ at 85 °C
       and 34.52 kΩ at -20 °C for the same resistor at ss, so only the
       resistor corner moves the hold bandwidth in simulation.
     - Moderate
     - None in the design. The noise budget stays at ff and 85 °C, where the
       resistor corner is low, and settling at ss and -20 °C.
     - The passives run of the sizing study at every condition.
   * - 28
     - With the sinks carrying more than the tail and 0.26 V to 0.35 V at the
       folding nodes, the degenerated sinks give more white noise than the
       pair. The OTA's input-referred white noise is 10.6 nV/√Hz at ff and
       85 °C against 8 nV/√Hz, and its degenerated sink gm is 0.81 of the
       pair's. The budget still totals 1418 e against 1500 e.
     - Moderate
     - Open. Sinks that carry less than the tail need another guard against
       the state of finding 25, and more degeneration needs headroom that
       the 0.5 V output floor does not leave.
     - Targets white_noise, sink_ratio and noise_total of the sizing study.
       The noise row and its bench are planned, open under
       ``column:spec:noise``.
   * - 29
     - With the tail cut to a quarter, the sized integrator settles in
       4.29 µs at ss, -20 °C, Cin 30 pF and 25 kΩ, inside the 5 µs of the
       settling row, so the planned tail_quarter fault would pass that row.
     - Moderate
     - Open for the integrator's issue. The design is not made weaker so
       that the fault fails.
     - The settling transients of the sizing study. Open under
       ``unbuilt:fault:tail_quarter``.

The study also leaves three targets of the plan unmet at these sizes. The
gain profile misses 80 dB at 0.7 V and 2.3 V and 60 dB at 0.5 V at ss and
85 °C. The 3 sigma ratio error of the OTA's tail mirror is 2.9% to 3.7%,
and of its sink mirror 1.3% to 1.8%, against 1%, because each mirror has
one reference finger at the 5 µA of the channel's IBIAS. The page lists each
with its best figure.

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
