Design review
=============

Each row is a failing case found in the plan or in the design, its severity, the fix or the reason for none, and the test or run that covers it. Rows marked open are also listed in ``signoff/pending`` or in ``doc/misses.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A kit device written with ``m=N`` takes one mismatch draw for all N copies, so the offset sigma of the pair is several times too large.
     - serious
     - Every simulated netlist writes one instance per finger. Magic's extraction keeps one device per poly finger.
     - ``tests/test_review_mismatch.py`` (``m=N`` against N instances); ``tests/test_ota5t_views.py`` (no ``m=`` in the netlist); the offset row of the sign-off run on the extracted netlist.
   * - A tail switch in the source of M5 alone takes its drop off the VSG of M5 and cuts the tail current.
     - serious
     - MENR, one MEN unit, in the source of MR; MPU holds ``ibias`` at ``vdd`` while disabled.
     - ``doc/enable_replica.md``: at ss_hot the schematic gives 20.85 uA and 10.47 MHz with MENR, 20.01 uA and 10.09 MHz without it.
   * - The unity-gain frequency at ss_hot has about 4 % of margin on the schematic, less than the drain wiring can cost.
     - serious
     - Short ``out`` and ``mir`` nets, shared drains, buses on met2. The table sizer (a later step) predicts with the extracted wiring.
     - The ugf row of the sign-off run after extraction: 10.22 MHz at ss_hot with 38.4 fF on ``out`` and 44.4 fF on ``mir`` (``doc/ota5t.md``).
   * - A PMOS outside the pair's well lies in no guard ring, so the project's rule fails on the clean cell.
     - serious
     - A third ring, an n-well with an n-tap ring at ``vdd``, around every PMOS that is not in the pair.
     - ``tests/test_guard_ring.py``; ``make rules`` on the built cell; the ``guard_ring_deleted`` fault.
   * - Start-up is set by the bias node ``ibias``, which falls by 1.0 to 1.2 V on the 1 uA reference, not by the output.
     - minor
     - The start-up budget follows the capacitance of ``ibias``.
     - The startup row at every corner of the sign-off run: 0.70 to 0.79 us after extraction.
   * - A minimum-width enable switch cuts the tail to about 8 uA but cannot fail start-up.
     - minor
     - Planted as specified. The design is not weakened to catch it.
     - The ``enable_min_width`` fault of every sign-off run (1.28 to 1.48 us after extraction on the sized stage), and the enable study's third attempt on four enable schemes (``doc/enable_study.md``): uncaught and listed as pending.
   * - gm/ID has a second root on the leakage side, where the width would be absurd.
     - minor
     - The table lookup inverts only above the gm/ID peak and fails above it, naming the peak.
     - ``tests/test_tables.py``: gm/ID 30 at tt and L 1 um fails (peak 28.52 at VSG 0.57 V), and a table with the leakage branch returns the upper root.
   * - ``set rndseed`` does not fix the mismatch draw in ngspice 45.
     - minor
     - Every Monte Carlo deck is seeded with ``.option seed=N``.
     - ``tests/test_review_mismatch.py`` (two runs with one seed agree exactly).
   * - The stage holds its figures only near 0.55 V of input common mode (fs 125 C at 0.50 V gives 44.90 dB in the plan's probe).
     - minor
     - Every bench holds the input at 0.55 V; the datasheet states the range from the crossing study.
     - The crossing study (``doc/crossings.md``, ``tools/crossings.py --copy-stage`` on the interleaved load): every binding row holds from 0.50 to 0.70 V at tt, ss_hot and ff_cold; at 0.45 V ss_hot gives 44.40 dB, listed in ``doc/misses.md``; every process, temperature and 1.71 V crossing meets every row.
   * - The thermal noise from 4kT gamma/gm is half of what ``.noise`` gives, because the load's channel noise dominates.
     - minor (stretch row)
     - Noise is stated from ``.noise`` alone.
     - The noise row at three corners of the sign-off run: 18.21, 22.00 and 14.64 nV/rtHz thermal at tt, ss_hot and ff_cold (``doc/noise_method.md``).
   * - A mismatch fit from a gate-voltage difference mixes beta mismatch into AVT.
     - minor
     - AVT is fitted from the threshold that the model reports and Abeta from the strong-inversion current, and the fit must agree with the kit's own coefficients within 3 standard errors.
     - ``tests/test_mismatch_fit.py``; ``doc/characterization.md``: 5.977 against 5.856 mV um for ``pfet_01v8`` and 3.676 against 3.615 mV um for ``nfet_01v8`` with 1000 pairs at each of four areas.
   * - A slope comparator with the ramp on one input and the signal on the other trips at the signal's own common mode. At tt with both inputs at 1.0 V the stage draws 5.3 uA instead of 20.7 uA, and with both at 0.05 V the output rises only to 0.88 V for 10 mV of overdrive, about the inverter's threshold.
     - serious (second block)
     - The converter holds one input at 0.55 V, resets the ramp capacitor to the sampled input and ramps it up to 0.55 V, so every code trips at the stage's own common mode. The slope comparator is not built yet; the rule stands in its pending rows.
     - A DC run of the schematic stage at tt with both inputs at 0.05, 0.3, 0.55, 0.8 and 1.0 V and 10 mV of overdrive each way (``signoff sim`` on a scratch bench).
   * - A sizer that exits 1 on a predicted miss stops ``make`` before sign-off, although the prediction carries errors of its own (finding 12 of the second round).
     - serious
     - ``aal size ota5t --spec`` writes the best candidate, prints each predicted miss with its row and corner, and exits 0. It fails only on a tool error.
     - ``tests/test_sizing.py``: with a 20 pF load no candidate meets the ugf row, and the views, the printed misses and exit status 0 are checked.
   * - The tables hold no drain junctions, so a unity-gain prediction without them is several percent high (finding 13).
     - serious
     - ``aal characterize`` measures the drain junction per area, per perimeter beyond the gate edge and per um of gate edge at every corner and temperature, and the sizer adds it from the netlist's ad, pd and w. The drain transcapacitance ``cdg`` is tabled too, because without it the phase margin came out 10 degrees high.
     - ``tests/test_characterize.py`` and ``tests/test_junctions.py`` (the junction term against an AC run within 2 %); ``doc/sizing.md``: 10.17 MHz predicted against 10.26 MHz extracted at ss_hot, 11.60 MHz predicted without the junctions.
   * - 985 um of pair gives 197 fingers, which the array cannot draw with every drain shared and whose quarter is not whole (finding 17).
     - minor
     - The pair is rounded up to a multiple of four fingers a side (200).
     - ``tests/test_sizing.py`` (the rounding, and 200 fingers a side drawn by the layout); ``tests/test_faults.py`` (the quarter-width patch applies to the sizer).
   * - One wiring figure for candidates of every size (finding 18).
     - minor
     - Wiring is stored per pair finger in the specification and scaled with each candidate's finger count.
     - The candidate table of ``doc/sizing.md``.
   * - The verify fault may end in the sizer, and a catch by ugf or sigma depends on the draw (finding 14).
     - serious
     - The sizer always writes its views, and the fault's comparison rests on gain, which does not depend on the draw. The report also prints the solved operating point beside the simulated one.
     - The ``nfet_load_pfet_table`` fault of every sign-off run (``aal verify`` at tt with 20 samples): 48.37 dB predicted against 42.46 dB simulated (``doc/verify.md``).
   * - Verify's Monte Carlo costs a model load per sample (finding 19).
     - minor
     - One ngspice process per sample with one buffer, spread over a pool sized by the usable cores; the fault's comparison uses one corner and 20 samples.
     - ``tools/benchmark_verify.py`` on 8 and on 2 cores (``doc/verify.md``).
   * - A counter window of 256 counts has no room for the ramp's spread over the kit's resistor and capacitor corners (finding 15), and two such corners did not bound the slope (finding 23).
     - serious
     - 512 counts; the ramp current is set by ``vref`` across the resistor through a regulator, so only R C moves the slope (-24 % and +29 %), and the nominal span is 330 counts.
     - The span and overflow rows of ``signoff run signoff/slope_comparator.toml`` at all seven corners on the schematic: 252.1 counts at ff_cold_rc_low and 485 edges at ss_hot_rc_high (``doc/slope_comparator.md``).
   * - Start-up counted as conversion time merges the codes near zero (finding 16), and the reset state depends on the code, so code 1 trips early (finding 20).
     - serious
     - ``rst`` is held 2.2 us after ``en``; ``out`` is held low while ``rst`` is high, and a 20 mV pedestal gives every code the same start behind the ramp buffer.
     - Codes 1 and 3 at every corner of the same run: step near zero -0.0001 to 0.0018 LSB.
   * - The LSB and the rounding behind the linearity rows were not defined (finding 21).
     - serious
     - ``aal.counter`` computes every figure but the full-scale count from unrounded trip times with one LSB = (t253 - t3)/250, and counts clock edges in (0, t253].
     - ``tests/test_counter.py``: synthetic trip times pin each formula, a case just past each limit, the clock edge off by one, missing, early and garbled trips.
   * - The untrimmed gain-error stretch row cannot be met (finding 22).
     - minor (stretch row)
     - None in this release; the ramp is trimmed in the next one.
     - The gain-error figure at every corner: 0.8 to 73.2 % on the schematic; listed in ``doc/misses.md``.
   * - The ramp buffer has not settled when reset ends at -40 C: codes 1 and 3 trip within 50 ns of reset at ss -40 C with the sections high and at tt -40 C at 1.71 V (finding 30).
     - serious
     - Reset is held 4.0 us after ``en`` (``reset_us``); the slowest crossing settles within 0.1 mV 3.23 us after ``en``. A larger buffer tail was measured and rejected: three units settle too late for a 2.2 us reset, four break the supply row.
     - The corners ``ss_cold_rc_high`` and ``tt_cold`` of ``signoff/slope_comparator.toml`` on every sign-off run: step near zero 0.0024 LSB at both after extraction (``doc/slope_comparator.md``).
   * - A rail-to-rail edge that couples 1 fF into the 4.13 pF ramp moves it by about 0.4 mV, nearly half an LSB.
     - serious
     - The ramp never enters the met4 channel: it leaves the buffer and the device cell at their bottom edges and runs on one met4 bar to the MIM row, crossed only by the ``vss`` and ``rst`` stubs to the bottom plates; in the device cell its trunk stands beside ``vss`` and its tracks are the lowest of their rows.
     - ``python -m aal.ramp_capacitance`` on the extraction of commit 52a8c82: 0.099 fF to ``trip``, 0.058 fF to ``en``, 0.057 fF to ``en_b``, and 2.63 fF to ``rst``, which falls before every conversion and adds to the pedestal; the units and their top plates as sized.
   * - A minimum inverter conducts while ``out`` is held high after a trip, because the stage's output stops near its tail voltage (finding 24). With a 0.84/0.15 um pull-up the extracted block drew 28.31, 28.09 and 28.51 uA at ss_hot, ss_hot_rc_low and ss_hot_rc_high from 0.25 to 1.25 us after the trip, 3.6 to 4.2 uA of it in the pull-up.
     - serious
     - The inverter's pull-up is a weak long pfet of 0.42/1 um (``INVERTER_PULLUP``), which puts its switching point at 0.68 to 0.79 V, under the stage's high output at every corner. ``trip`` falls in 41 to 79 ns, and every trip comes 0.04 to 0.14 us earlier, which takes one or two edges off the full-scale count.
     - The ``tripped`` bench, ``signoff sim signoff/slope_comparator.toml tripped -j 2`` on the extracted netlist of commit 5719323: 23.77 to 24.49 uA at the nine corners, the pull-up's share at most 9.8 nA in a schematic copy of the bench (``doc/slope_comparator.md``); ``signoff run signoff/slope_comparator.toml -v -j 2`` of commit 5719323, SIGNOFF PASS; ``tests/test_slope_comparator.py`` (the pull-up in the netlist, the tripped supply equal to its branches at tt).
   * - The ramp buffer, not the stage, sets the converter's offset (finding 25).
     - serious
     - None in this block. The datasheet defines the offset as ``vref`` minus the ramp at the trip of the code-128 input, split into the buffer's share (``bout`` minus the ramp) and the stage's (``vref`` minus ``bout``), for the tile's calibration to cover.
     - ``signoff sim signoff/slope_comparator.toml offset --corner tt --samples 20 -j 2`` on the extracted netlist of commit 5719323 and ``python -m aal.slope_offset`` on its runs: offset -4.52 mV mean and 3.41 mV sigma (-11.24 to 2.09 mV), buffer's share sigma 3.43 mV, stage's 0.71 mV (``doc/slope_comparator.md``); ``tests/test_slope_comparator.py`` (a 5 mV shift in the buffer moves its share and the offset by -5.0 mV and the stage's share by 0.002 mV).
   * - The reference regulator rang at about 40 MHz: its output drives the pass device's gate, whose source follows into the 1.06 Mohm resistor, so its loop has two poles within a decade near 30 MHz. A transient of the whole block at tt swung ``rgate`` by 0.22 V and ``rx`` by 0.12 V peak to peak; the ramp moved by 0.05 mV.
     - serious
     - A ``cap_mim_m3_1`` of 16 x 16 um (0.52 pF) from ``rgate`` to ``vss`` makes the output pole dominant; it is drawn under the regulator, away from the ramp's bar.
     - ``tests/test_slope_comparator.py`` runs the reference alone at tt with and without the MIM (under 1 mV against over 20 mV of ripple on ``rgate``); ``signoff run signoff/slope_comparator.toml -v -j 2`` on commit fc9bca7, SIGNOFF PASS with 517 devices in LVS.
   * - The trimmed comparator's inverter must not conduct once the comparator has decided (finding 24).
     - serious
     - The inverter's pull-up is a weak long pfet of 0.42/1 um, as in the slope comparator.
     - The supply row of ``signoff run signoff/trimmed_comparator.toml -v -j 2`` on the extracted layout of commit 0b404be: at most 22.10 uA at codes -31 and +31 with ``inp`` 10 mV past the threshold, at all three corners (``doc/trimmed_comparator.md``).
   * - A calibration at one temperature does not hold (finding 26).
     - serious
     - The calibration runs at every enable; the ``drift`` bench searches at 27 C and holds the code at -40 and 125 C.
     - The drift stretch row on the extracted layout of commit 0b404be: -0.061 mV at tt against 0.49 mV.
   * - The search could read the thresholds instead of the comparator's output (finding 28).
     - serious
     - The calibration bench's search reads only ``trip`` against ``vdd``/2 with ``inp`` held at ``inn``, and its post script ``aal.trim_figures`` rebuilds the code from the printed decisions alone.
     - ``tests/test_trimmed_comparator.py``: the search section of the deck probes only ``v(trip)`` and ``v(vdd)``, and the post script's cases.
   * - The trimmed comparator's 60 calibration samples cost too much for its 10 minute share of CI (finding 27). Each unit's switch sat on the supply side, so the stack of an off unit floated between two off devices, held only by subthreshold leakage, and every servo operating point needed many Newton iterations; on the extracted layout the sign-off took 11 min 15 s on two cores.
     - serious
     - Each unit's switch sits between its stack and ``tsum``, so an off stack rests at ``vdd`` through its own conducting devices. A calibration sample on the schematic went from 14.8 to 7.6 s; the unit current rose by 1.3 %.
     - ``taskset -c 2,3 signoff run signoff/trimmed_comparator.toml -v -j 2`` on commit 0b404be: SIGNOFF PASS in 9 min 38 s on two cores with other runs on the machine. The benches then gained ``.option rshunt=1e12``, the size of the default gmin, because most operating points at 27 and -40 C still fell back to gmin stepping: 6 min 9 s on two cores, no figure moved by more than 2.4 uV (``doc/trimmed_comparator.md``).
   * - A nominal minimum step cannot fail; unit mismatch is the real threat (finding 29).
     - minor
     - ``step_max`` and ``step_min`` are judged at the carries on 20 samples at each corner, and the 63-code table of the nominal comparator must keep 0.12 mV.
     - The extracted sign-off of commit 0b404be: carries 0.158 to 0.286 mV over the 60 samples, the 63-code table at least 0.173 mV. The 63-code table of the schematic of commit fb07ea2 once read 0.051 mV at ff_cold between codes -30 and -31; a DC sweep showed 0.243 mV, the bench's operating points were tightened to reltol 1e-5, and ``tests/test_trimmed_comparator.py`` compares them with a sweep at that code.
   * - Trim units of 0.42/4 um drew 1.7 times their ss_hot current at ff_cold; the major carries reached 0.31 mV at 3 sigma.
     - serious
     - Units of four 0.72/8 um devices.
     - Rows ``major_carry_up`` and ``major_carry_down``: 0.129 to 0.223 mV extracted, commit 785a77c.
   * - Datasheets omitted full scale under ramp mismatch, supply range and calibration wait.
     - minor
     - Stated: overflow without mismatch; 1.8 V, crossings to 1.71 V; settled decisions assumed.
     - At 1.62 V, ss -40 C, codes 1 and 3 trip at reset.
   * - The flash's lowest comparator sees a common mode of 0.3156 V, where at ss 125 C the stage's output stops near its tail, below a minimum inverter's trip point of 0.95 V: the plan's flash probe tripped threshold 1 23 mV early with no gain and drew 196 uA.
     - serious
     - ``aal size flash-adc`` measures four pull-up lengths and keeps one whose trip point lies inside the stage's output range at the lowest tap at every corner (0.42/0.5 um, 0.699 V at ss_hot inside 0.198 to 0.920 V).
     - The sizer's inverter table; the supply, inl and bubbles rows of ``signoff run signoff/flash_adc.toml -v -j 2`` on the extracted layout (``doc/flash_adc.md``): at most 82.39 uA, every INL within 0.25 LSB at three corners, no bubble, and no bubble at eight crossings.
   * - The whole flash costs about a minute a run to build from about 1500 kit transistors, which does not fit its 12 minutes with 20 samples and a fault (the flash probe, finding 27).
     - serious
     - Pair fingers of 20 um, each its own instance, and one shared reference for the fifteen tails: 757 kit instances. The thresholds bench ramps the input instead of a DC sweep that needs gmin stepping at every point.
     - ``taskset -c 2,3 signoff run signoff/flash_adc.toml -v -j 2`` on the extracted layout with 60 samples and the fault: SIGNOFF PASS in 7 min 8 s on two cores (``doc/flash_adc.md``).
