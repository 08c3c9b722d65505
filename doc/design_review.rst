===================
Design review table
===================

This document holds the findings of *Design review of the channel plan*, with
the fixes that *Column readout channel and layout primitives* now carries, and
four later cases from a further reading of that plan. Every row names the
bench, spec row, run or check that covers it, marked "planned" where that part
is not built yet, and the row of ``signoff/pending`` that keeps it open. Only
the layout primitives (differential pair, cascode mirror, capacitor array,
transmission gate and guard rings) exist so far, so most covering tests are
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
     - Noise referral of the sizing script (planned), noise bench (planned)
       and its mismatch row noise_mc (planned). Open under
       ``unbuilt:study:sizing``, ``column:spec:noise`` and
       ``column:spec:noise_mc``.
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
     - OTA gain sweep in the sizing study (planned) and the linearity bench
       (planned). Open under ``unbuilt:study:sizing`` and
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
     - The tail_quarter fault, which must fail spec row settling (planned).
       Open under ``unbuilt:fault:tail_quarter`` and
       ``column:spec:settling``. The reference input pair at 30 µA a side
       reaches a gm/Id of 19.4 V⁻¹ at tt and 27 °C in
       ``tests/cases/pair_offset_check.sp``, just short of the target, so the
       sizing study (``unbuilt:study:sizing``) has to show whether the target
       holds for this device at 85 °C.

Later cases
===========

The four cases below come from a later reading of the plan. Each concerns a
part that is not built, so the status gives the rule that the part must follow
once it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 32 24

   * - Case
     - Failing case
     - Status
     - Covering test
   * - 1
     - No bench reads a bright channel through the precharge buffer and mux.
       Linearity is measured at the hold capacitors and settling at the
       integrator, while the row and crosstalk benches read only dark
       outputs near VREF. A buffer that clips at 2.0 V at the low supply
       leaves the line at 2.33 V after MUX for a held level of 2.5 V, which
       is 167 mV low, and every row still passes.
     - Not built yet. The precharge buffer and mux are judged for linearity
       at the bus lines after PC and MUX, for all 11 charges, with the AFT
       line starting from the opposite end of the range to its held level,
       against the unchanged limit of 0.1%.
     - Linearity bench read at the bus lines (planned). Open under
       ``column:spec:linearity`` and ``unbuilt:cell:precharge``.
   * - 2
     - The trim search cancels the bus-memory error that the row bench is
       meant to expose, because the code is searched with the bus at full
       scale and the residual is reported in that same state. A buffer that
       ends 90 mV high after falling from the top of the range puts 30 mV on
       the output after MUX. The search moves the code by six steps and
       reports about 0 mV, while a dark channel read after another dark one
       comes out at -30 mV.
     - Not built yet. The row bench picks the code with the bus starting at
       the dark level and holds it, then measures with the bus starting dark
       and starting at full scale, and reports the residual of larger
       magnitude.
     - Row bench, spec row offset (planned). Open under
       ``column:spec:offset``.
   * - 3
     - Trimming each mismatch sample hides the offset spread of channels
       that share one code. The channel has no code latch, so all channels
       on the port share one code bus. The offset budget counts mismatch as
       untrimmed, yet the row bench trims each of the 40 samples. Channels
       at +30 mV and -30 mV would each trim to within 2.5 mV, while one
       shared code leaves them 60 mV apart.
     - Not built yet. The channel states that all channels share one
       injection code. The row bench searches that code once for each corner
       and supply on the netlist without mismatch and holds it for every
       mismatch sample.
     - Row bench over the mismatch samples, spec row offset_mc (planned).
       Open under ``column:spec:offset_mc``.
   * - 4
     - The comparator is judged only at mid range, where its complementary
       input pairs average their offsets. With 6 mV (3σ) in each pair the
       mid-range offset is 4.2 mV, but near VREF only the PMOS pair conducts
       and the offset is the full value of one pair. A comparator with a
       dead PMOS pair can also pass at mid range.
     - Not built yet. In every sample the comparator bench runs its slow
       ramp around 0.5 V, 1.5 V and 2.5 V, reports the offset of largest
       magnitude with its sign, and fails if any level gives no trip.
     - Comparator bench, spec row comparator_offset (planned). Open under
       ``unbuilt:cell:comparator``.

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
