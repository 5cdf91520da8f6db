Design review
=============

Instar's plan was read by readers who had no part in it and got only the specification
and the plan (later readings also the netlists). Each reading worked concrete cases by
hand, some with small ngspice decks of its own, and reported only the faults it could
show. The tables below keep each finding with its failing case, its severity, what was
done about it, and the run that covers it. A run named here is a bench of
``signoff/instar.toml`` (``signoff sim signoff/instar.toml BENCH --corner C``), a row of
that configuration, or a make target. The first four tables quote the first circuit on
the schematic. From "Review of the first circuit" on, figures are from the run
``signoff run signoff/instar.toml`` of 2026-12-25 named in the README, where the core is
the extracted layout and the other blocks are schematics, unless a row says otherwise.

First reading of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - R1
     - A mean-tracking coupling on PRBS-9 settles the baseline at the data mean, so marks
       stand S/2 above it against T = 8 mV; the margin falls to 2.25 sigma (BER 6e-3).
     - serious
     - The coupling takes the comparator's decision: a strong pseudo-resistor path is
       closed only during spaces, a weak path is always on. The plan's sign-dependent
       clamp was simulated first and refuted (see C1 below).
     - Row ``clamp_space`` (bench clamp, every corner). The transistor case from the
       data-settled state is bench clamp, which starts from the quiet operating point
       and runs until the data has settled the coupling. Every bit is read
       (``clamp_errors`` 0), but spaces settle 2.4 (fast) to 8.3 mV (slow) below their
       return against 1 mV: unmet, pending. The model case is ``make ber-sweep``
       (threshold moved by the worst threshold_error sample, see F1 to F7 below).
   * - R2
     - The detector step and the pair's gm/ID both fall as 1/UT, so the weakest signal
       is at 70 C, not at the cold slow corner.
     - serious
     - The slicing budget is checked at fast and at the ss, 1.08 V, 70 C crossing.
     - Rows ``preamp_gain_slow_hot`` and ``mark_space_slow_hot`` (preamp and rx at the
       slow corner moved to 70 C): 34.8 dB, and every bit read with a 0.47 mV step
       and the slicer at 23.5 mV in the mark against -6.5 mV in the space.
       ``preamp_gain`` (34.1 dB) and ``mark_space`` (no error) at fast.
   * - R3
     - A gainstage pair of 40 um^2 has 0.18 to 0.25 pF, so a 0.3 pF coupling passes only
       0.6 of the signal.
     - serious
     - Cc is 1.5 pF against a pair Cgg of 0.28 pF (k about 0.84).
     - Bench preamp prints the coupling ratio k and the pair's cgg at every corner (row
       ``coupling_ratio``: 0.94 at fast to 0.96). The model comparison at 1, 10 and
       50 kHz is row ``model_gain`` (bench model, F3 below).
   * - R4
     - An 84 um^2 detector at L 0.5 um fills the 0.4 pF tank and halves the step.
     - serious
     - The follower is W 30 um, L 1 um (Cgg about 60 fF); Cm is 0.28 pF and Cdc 1.5 pF.
     - Bench envdet_rf at every corner prints gate_mv, step_mv and cgg_ff (rows
       ``envdet_gate``, 10.5 to 12.0 mV, and ``envdet_step``, 0.79 to 0.95 mV; cgg
       about 60 fF); bench match_ac prints the resonance (``match_resonance``, 837 to
       896 MHz).
   * - R5
     - A plain pMOS pseudo-resistor moves 100 to 2000 times over PVT.
     - serious
     - Every pseudo-resistor gate is biased from vpr, a replica carrying a fraction of
       the reference current.
     - Bench accouple_ac prints the coupling corner at every corner (row
       ``coupling_corner``: 117 to 196 Hz); bench burst prints the droop of a 16-mark
       burst (row ``burst_droop``: 0.84% at slow, 2.04% at tt and 5.54% at fast
       against 2%: unmet, pending).
   * - R6
     - At slow the preamp output has too little room for 3 sigma of offset times A_dm.
     - serious
     - The mirror is two stacked 10 um devices at IC 1 to 2. The room is still short at
       fast and at the hot crossing (see A3).
     - Bench headroom, 20 mismatch samples at slow, prints the least VSD - VSDsat of
       the output-side devices (row ``preamp_headroom``: 44 mV at the worst sample).
   * - R7
     - An aligned pattern matches on three samples, and pattern 0 wakes at reset.
     - minor
     - Mended in ``rtl/correlator.sv``: wake for one clock on the rising edge of a
       registered match, a 64-sample hold-off, no wake on a constant pattern, and every
       register cleared by reset.
     - Benches wake and reset (rows ``wake_logic``, ``reset_x``; see F4 to F6 below).
   * - R8
     - The slicer sees noise up to the chain's poles, beyond 100 kHz.
     - minor
     - The noise bench integrates at the slicer over 100 Hz to 10 MHz as well.
     - Bench noise prints ``slicer_mv`` (row ``slicer_noise``: 2.76 to 2.89 mV rms
       against the budget's 1.4 mV: unmet, pending).
   * - R9
     - The rx run is 3e5 to 1.3e6 time points a corner.
     - minor
     - Corners run in parallel in CI. The rx bench ran in 4 min 53 s at tt on one core
       (one ngspice thread) with Newton at reltol 1e-6; see the README.
     - ``signoff sim signoff/instar.toml rx --corner tt`` of 2026-12-25 (``make rx``).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - C1
     - A subthreshold pMOS conducts at most exp(S/UT), about 2 times, more one way than
       the other, so a sign-dependent clamp settles spaces 8.3 mV below the return at
       S = 20 mV.
     - serious
     - Held on transistors: the plan's clamp settled spaces 12.3 mV below the return and
       marks 10.8 mV above it at tt. The decision-directed coupling (R1) reads every
       bit of the clamp run, but spaces still settle 2.4 to 8.3 mV low: still open.
     - Row ``clamp_space`` (pending).
   * - C2
     - At ss, 1.08 V, 70 C the gate still sees about 9 mV and the step falls to
       0.41 mV, so S drops below the 15 mV the budget needs.
     - serious
     - The crossing is a row of its own for gain and for the receiver. It holds there:
       in the rx run the step is 0.47 mV and the slicer swings from -6.5 mV in the
       space to 23.5 mV in the mark; the preamp gain is 34.8 dB.
     - Rows ``preamp_gain_slow_hot`` and ``mark_space_slow_hot``.
   * - C3
     - Rows that must hold on the extracted core could pass on the schematic core.
     - serious
     - The core is not drawn yet. The rx, noise, psrr and preamp benches must load the
       extracted core once it exists and fail if it is missing; the rule stands in the
       pending row ``layout_core``.
     - Pending ``layout_core``.

Reading of the changed plan
---------------------------

The decision-directed coupling changed the plan, so it was read again against the
specification. The reading worked by hand and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - A1
     - With dout high only the weak path holds the coupling nodes. At fast the gate
       leakage difference across a weak path of 4.4 GOhm or more gives 9 to 20 mV,
       above T - h, so the comparator can stay high for ever once it starts high.
     - serious
     - Mended. The strong path is sized several units above the leakage, and a power-on
       hold in the coupling closes both strong paths after power-up and a dropout
       whatever dout reads (H1). A watchdog on long marks is not built. In the power-up
       runs dout falls at every corner.
     - ``make powerup``, rows ``powerup_first_mark``, ``brownout_first_mark``,
       ``dropout_first_mark``.
   * - A2
     - One vpr serves returns at vref and at vthr = vref + T, so the two strong paths
       differ by exp(T/(n UT)), 1.23 to 1.36, and the common gate leakage turns into a
       threshold shift of 1.6 to 2.7 mV toward marks.
     - serious
     - Reduced: the outn side is narrower by that ratio. The residue is measured by the
       clamp bench at every corner.
     - Row ``clamp_space``.
   * - A3
     - The preamp output rests 0.06 to 0.09 V above the mirror knee at fast, against
       0.15 V for 3 sigma of offset times A_dm, so a 2 sigma die loses its gain.
     - serious
     - Open. A level-shifted mirror or a slow offset loop is the planned fix.
     - Row ``preamp_headroom`` (slow); the offset row prints the balance point.
   * - A4
     - With the as-built noise (107 to 121 nV/sqrt(Hz) at det) the slicing budget does
       not close at fast and cold with T fixed.
     - serious
     - The threshold was moved to the middle of the data eye (10.6 mV at tt), and the
       noise at the slicer is 2.08 to 2.16 mV. The bit error rate on the model at
       -50 dBm with ripple is 0 in 20,000 bits at every corner (bench ber).
     - Bench noise (row ``slicer_noise``, pending); bench ber (row ``ber``).
   * - A5
     - The plan's model still describes the sign-dependent clamp.
     - serious
     - Mended. The model's coupling is decision-directed as in the circuit, with the
       unit's exponential I-V, the node behind each switch and the gainstage leakage
       at each corner (``model/instar_afe.va``).
     - Benches model and ber (rows ``model_gain``, ``model_threshold``, ``ber``).
   * - A6
     - The follower drain sits at vdd - VSG, so it moves with the supply.
     - minor
     - Open; a cascode referred to vss is the planned fix.
     - Bench envdet_rf at the crossings.
   * - A7
     - The ripple term assumes 55 dB of rejection, the row holds 45 dB.
     - minor
     - The psrr bench reports the least rejection over 10 to 200 kHz at the slicer.
       The first cut held only 39 to 43 dB: vbp lagged vdd above 10 kHz and the
       preamp tail turned ripple into common-mode current that the mirror passes to
       out. A 4 pF bypass from vbp to vdd fixed it (doc/failures.md).
     - Row ``psrr``.
   * - A8
     - The preamp pole is nearer 76 kHz than 120 kHz, which widens marks by 1.4 to
       2.2 us.
     - minor
     - The rx bench prints the dout edges, and the wake bench runs its cases with the
       model's threshold moved to give rx's widening at tt (2.16 us).
     - Bench rx (t_rise, t_fall).
   * - A9
     - After power-up or a long strong carrier the nodes recover at the saturated
       pseudo-resistor current, about 45 ms.
     - minor
     - After power-up and a dropout the holds return the gates and the coupling nodes
       (G3, H1), and every mark is read from 2.3 ms on. After a long strong carrier the
       recovery is still slow (D6).
     - ``make powerup``; pending ``blocking``.

Reading of a rejected change
----------------------------

A change that kept the reference node outn clamped through marks (its switch gate tied
to vdd) was read against the specification before it went further. The reading worked
by hand from the clamp, burst and rx figures and from one simulated I-V curve of a vpr
unit. Its first finding showed a lock-up, so the change was taken out and outn is again
gated by dout like outp (see ``doc/failures.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - B1
     - With outn clamped and dout high without a carrier, outp rests on one weak unit and
       outn on ten. The gainstage leakage then holds outp - outn about 12 mV above the
       trip at fast and 2 to 5 mV at tt, so dout never falls after a start or brown-out
       that leaves it high.
     - serious
     - The change was taken out. With both nodes gated the same state settles 4 to 5 mV
       below the trip by the same estimate, and in the power-up runs dout falls at every
       corner.
     - ``make powerup``, rows ``powerup_first_mark`` and ``dropout_first_mark``.
   * - B2
     - With outn clamped the spaces at fast settle 4.2 mV above their return, which
       leaves 0.9 mV of margin after e, r and h.
     - serious
     - Gone with the change: the spaces at fast settle 2.4 mV below their return.
     - Row ``clamp_space`` at fast.
   * - B3
     - At 2.8 mV rms at the slicer a centred eye must be 23.2 mV wide, against 18 to
       22 mV of data eye, so the bit error rate fails at every corner whatever T is.
     - serious
     - The threshold was moved to the middle of the data eye and the eye rows read
       5.86 to 8.51 sigma; the slicer noise row stays open. The bit error rate on the
       model is 0 in 20,000 bits at every corner (bench ber).
     - Row ``slicer_noise`` (pending); rows ``eye``, ``ber``.
   * - B4
     - The quiet offsets at fast (20.4 and 17.8 mV above the returns with both strong
       paths closed) imply a unit current near 0.5 pA, ten times below what the 196 Hz
       corner suggests. The corner is taken at that offset, where the unit conducts
       exponentially more.
     - minor
     - Noted. The leakage at fast sets the coupling's operating point, which is the
       open finding A1.
     - Bench clamp (``outp_mv``, ``outn_mv``); bench accouple_ac.
   * - B5
     - A model with a fixed slicing level would pass the bit error rate where the
       transistors give little margin, and would never lock.
     - minor
     - Mended. The model carries the unit's exponential I-V and the leakage at each
       corner, and the ber bench prints its settled space and mark levels on random
       data beside the eye bench's on transistors (model -24.3 and +21.1 mV against -24.7 and +21.5 mV at tt, -24.5 and +20.5 against -25.0 and +21.0 mV at slow, -14.5 and +19.1 against -15.5 and +18.4 mV at fast).
     - Benches ber and eye (``model_space_mv``, ``model_mark_mv``, ``space_mv``,
       ``mark_mv``).
   * - B6
     - At ss, 1.08 V, 70 C the rx bench has the space at -6.5 mV, 3.6 mV from the trip
       after e, r and h, or 2.6 sigma at the budget's 1.4 mV.
     - minor
     - Open: every bit of the rx run is read there, but the margin needs the noise and
       clamp work of B3 and C1.
     - Row ``mark_space_slow_hot``; rows ``eye_slow_hot`` and ``ber``.
   * - B7
     - The xstrongp comment quoted an older corner and leakage.
     - minor
     - Fixed: it now gives the corners of bench accouple_ac and the gainstage leakage.
     - Netlist ``ip/accouple.sp``.


Review of the first circuit
---------------------------

The first receiver on transistors was read as netlists and waveforms, its benches were run
again at the corners and crossings, and the targets set from that reading were read once
more by hand before the work began (E1 to E8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - D1
     - The threshold sat at 15% of an isolated mark's swing. On random data at -50 dBm
       (T 8 mV) the spaces settle 18 to 26 mV below the trip and the marks 22 to 32 mV
       above it, so at the ss, 1.08 V, 70 C crossing the space eye was 14.1 mV against
       18.6 mV for marks, with 2.8 mV rms of noise.
     - serious
     - xrt is 19.5 um of rhigh, so T is 10.6 mV at tt (10.0 to 11.5 mV over the
       corners), where the weakest corner's space and mark eyes are nearly equal. The
       eye is 7.1 to 10.3 sigma at the corners and 7.6 sigma at the crossing. The cost
       is sensitivity below -50 dBm: with half the -50 dBm step (clamp bench) marks
       fall under the trip at tt and slow, a listed miss (``clamp_errors``).
     - Rows ``eye`` and ``eye_slow_hot``; bench clamp.
   * - D2
     - Mismatch took the preamp out of its window: over 20 samples the gain from
       det - rep to the slicer fell to 21.0 dB (fast), 22.5 dB (tt) and 24.9 dB (slow)
       with out - mir between -101 and +121 mV.
     - serious
     - Mended. The mirror runs at IC 3.5 above the nMOS knee, the pair's wells are on
       vdd, and the tail carries 2 uA, which widens the window by about 0.09 V; five
       sizings left the least sample gain at 25.8 dB (fast), because the detector
       followers alone put about 1 mV sigma at det. The offset loop (G1) now holds
       out - mir within -24 to +27 mV over 60 samples, and the least sample gain is
       33.2 dB (fast), 33.9 dB (tt) and 34.5 dB (slow) against the 32.2 dB floor.
     - Row ``sample_gain``; bench psrr prints each sample's out - mir.
   * - D3
     - ro4 was 8.8 MOhm against ro2 57 MOhm, while the technique sets them equal.
     - serious
     - Open. The mirror's Early voltage is 3.6 to 5 V on this kit, and a pMOS pair whose
       ro matches it is either too small for the offset row or too short for the gain;
       four attempts are recorded. ro2/ro4 is now 5.8 at tt.
     - Row ``ro_ratio`` on the schematic bench preamp_ro (listed miss).
   * - D4
     - The slicer noise was 2.8 to 2.9 mV rms against the 1.4 mV of the budget.
     - serious
     - Reduced to 2.05 to 2.29 mV by doubling the tail and the detector currents (power
       4.95 uW). 1.4 mV is out of reach within 6 uW at the 110 kHz band: the detectors
       and everything but the pair already give 1.41 mV. The eye rows, which divide by
       the measured noise, hold at 7.1 sigma or more.
     - Row ``slicer_noise`` (listed miss); rows ``eye``, ``eye_slow_hot``.
   * - D5
     - The gainstage pair was 10 um^2 in the netlist and 90 um^2 in its sizing file, and
       no bench measured the trip point with mismatch.
     - serious
     - 10 um^2 is kept for its leakage and Cgg (E3); netlist, sizing file and comment
       agree. The threshold bench holds the trip centre within 2.45 mV of its place
       over 20 samples at every corner.
     - Rows ``threshold_error``, ``threshold_t``.
   * - D6
     - A 20 us carrier at -20 dBm left the slicer at -522 mV for tens of microseconds,
       and a -50 dBm mark 20 us later was not read.
     - serious
     - Open and listed: no row of the specification asks for recovery after a strong
       carrier.
     - Pending ``blocking``.
   * - D7
     - The coupling's power-up and lock-up case (A1, B1) had never been run.
     - serious
     - The outn strong path has ten units. With dout held high through power-up dout
       falls at every corner (table below). A first run at slow stopped at 1.16 ms with
       too small a timestep at the hold's 0.1 us release, and read as a lock-up (G6);
       the release now takes 5 us.
     - ``make powerup`` (outside CI, about 12 minutes on four processes), rows
       ``powerup_first_mark``, ``brownout_first_mark`` and ``dropout_first_mark`` of
       ``signoff/long/powerup.toml``; the detector gates are held by G3's switch.
   * - D8
     - Held: rx with the ripple at the ends of its band, rx at fast with 1.08 V, another
       draw of offset and psrr, and bias start-up on slow ramps.
     - minor
     - No change needed.
     - Rows ``mark_space``, ``offset``, ``psrr``, ``startup``.
   * - E1
     - The eye row needed an exact definition: read as the least of three samples it
       asks for less noise than the followers make.
     - serious
     - The eye is the second-best of the middle three samples at the worst of the four
       clock phases, after the delay from the source edge to dout, spaces against the
       rising trip and marks against the falling trip, over the last 500 of 900 bits
       of PRBS-9 at baseband with the detector's -50 dBm step from an RF run in the same
       bench and 10 mV of ripple, divided by the .noise rms at the slicer.
     - Bench eye (``scripts/eye.py``, tests in ``tests/test_eyemeasure.py``).
   * - E2
     - A 30 dB gain floor a sample does not keep the eye with a fixed threshold.
     - serious
     - Mended by holding the gain rather than scaling the threshold. With the offset
       loop (G1) the gain from det - rep to the slicer spreads by at most 0.5 dB over the
       20 samples of each corner (33.2 to 33.7 dB at fast), against about 9 dB before.
       The eye bench on the lowest-gain sample at each corner reads every bit, with 7.72
       sigma (tt), 7.30 sigma (slow) and 5.19 sigma (fast). That target runs 1000 bits
       before its read window: after the eye row's 400 the fast sample's spaces were still
       rising by 3.1 mV across the window and read 3.73 sigma.
     - ``make eye-sample`` (``doc/eye_sample.txt``); row ``sample_gain``.
   * - E3
     - At 90 um^2 the gainstage pair's Cgg and leakage cut the coupling ratio to 0.72 to
       0.79; at 10 um^2 its 3 sigma is 2.9 mV.
     - serious
     - 10 um^2 is kept, with 3 mV at 3 sigma in the budget. The coupling ratio is 0.94
       to 0.96.
     - Rows ``threshold_error``, ``coupling_ratio``.
   * - E4
     - With equal output resistances no gain is left for the output window.
     - serious
     - The window was widened first (D2), and ro2 = ro4 was then tried with the gain
       that was left; every sizing that met the ratio lost the window or the offset row.
       The offset loop now keeps the window (G1), and ro_ratio stays open.
     - Rows ``ro_ratio``, ``sample_gain``, ``preamp_headroom``.
   * - E5
     - The gate network rectifies a strong carrier and recovers in about 60 ms.
     - serious
     - Open with D6.
     - Pending ``blocking``.
   * - E6
     - The extracted core renames inner nets and devices, which breaks probes such as
       ``@n.xcore.xpre.xm2``.
     - minor
     - The receiver benches probe the drawn core at its ports, and at its detector gate
       under the extracted name ``xcore.xdet_gate``. headroom and preamp_ro instantiate
       the schematic detectors and preamp. The operating-point guesses are solved on
       the extracted netlist.
     - Benches rx, noise, psrr, preamp, envdet_rf, match_ac, headroom, preamp_ro.
   * - E7
     - One signoff run is one sample, so a threshold bench cannot print a shift from
       nominal.
     - minor
     - The threshold bench prints both trips against vthr - vref in each sample.
     - Rows ``threshold_error``, ``threshold_t``.
   * - E8
     - The drawing should wait until the preamp and the gate network have closed.
     - minor
     - The core was drawn from a device table, so each resize of the front end was a
       redraw. The gate network (E5) is still open, so it may be redrawn once more.
     - ``signoff run signoff/core.toml`` (DRC, LVS, ``core_gain``).

Power-up, brown-out and dropout with dout held high (``signoff sim
signoff/long/powerup.toml powerup brownout dropout --corner tt,slow,fast``, the runs of
``make powerup``, of 2026-12-26 at reltol 1e-5, with the offset loop and the thick-oxide
hold inverter of the coupling; extracted core, no mismatch). Times count from the start
of the supply ramp (power-up) or from the supply's return after 200 us at 0.5 V
(brown-out) or at 0 V (dropout). dout is held high until 100 us (power-up) or 50 us after
the supply is back, and a 10 us mark follows every 100 us, 100 marks in all. The first
correct mark is the one from which every mark is read; rows ``powerup_first_mark``,
``brownout_first_mark`` and ``dropout_first_mark`` of that configuration hold it to 5 ms.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 16 14

   * - case
     - corner
     - dout falls
     - first correct mark
     - marks read
   * - power-up
     - tt
     - 0.10 ms
     - 2.6 ms
     - 78 of 100
   * - power-up
     - slow
     - 0.10 ms
     - 2.6 ms
     - 76 of 100
   * - power-up
     - fast
     - 0.15 ms
     - 0.7 ms
     - 95 of 100
   * - brown-out to 0.5 V
     - tt
     - 0.05 ms
     - 0.2 ms
     - 99 of 100
   * - brown-out to 0.5 V
     - slow
     - 0.05 ms
     - 1.8 ms
     - 83 of 100
   * - brown-out to 0.5 V
     - fast
     - 0.21 ms
     - 0.3 ms
     - 98 of 100
   * - dropout to 0 V
     - tt
     - 1.71 ms
     - 1.8 ms
     - 83 of 100
   * - dropout to 0 V
     - slow
     - 1.21 ms
     - 1.3 ms
     - 88 of 100
   * - dropout to 0 V
     - fast
     - 1.04 ms
     - 1.1 ms
     - 90 of 100

dout falls after every start with it held high, so the coupling does not lock. The power-on
hold of the detector gates (G3) puts them at vgb as soon as the bias runs, and the hold of
the coupling closes both space paths for longer (its inverter flips about 1.5 ms at fast and
5 ms at slow after power-up, read from runs on single mismatch samples), so a dropout that
leaves outn about 40 mV under vthr is returned by the strong path (H1). The longer hold of
the coupling, now that its inverter is thick-oxide, moved the first correct mark after
power-up from 1.1 and 1.3 ms (tt, slow, runs of 2026-12-25 before the loop) to 2.6 ms, and
after the brown-out at slow from 0.1 to 1.8 ms. The marks missed at the start are those
sent while the bias and the hold settle. Before the holds the first correct mark
after power-up came at 30 ms (tt), 2.1 ms (fast) and not within a 60 ms run at slow, and
after a dropout at 17.8 ms (tt), 7.3 ms (fast) and not within 20 ms at slow; with the
detector hold alone the dropout still took over 10 ms at tt and 6.2 ms at fast.

Reading of the changed plan after the rework
--------------------------------------------

The reworked front end, the new threshold and the drawn core changed the plan, so it was
read once more by a reader given only the specification, the changed plan and the
netlists. It worked by hand and with small ngspice decks of its own (schematic, mostly
without mismatch).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - G1
     - The DC-coupled preamp multiplies the followers' offset (about 1 mV sigma at
       det - rep) by 55, so out - mir has about 55 mV sigma against a window edge near
       -112 mV, and the lowest-gain sample reads about 218 of 500 bits wrong.
     - serious
     - Mended by an offset loop outside the drawn core (``ip/offsetloop.sp``). While the
       receiver is idle it senses out and mir through two vpr stacks into 2 pF, and a
       2/1 um pMOS pair on a 100 nA tail steers current into out or mir (loop gain near
       6); through data it holds. The least sample gain is 33.2 dB, and the eye bench on
       the lowest-gain sample reads 7.72, 7.30 and 5.19 sigma (tt, slow, fast). Its own
       reading is J1 to J4 below.
     - Rows ``sample_gain``, ``loop_held_gap``, ``loop_held_drift``, ``loop_idle_data``,
       ``loop_idle_delay``; ``make eye-sample``.
   * - G2
     - With the carrier running the detector gate drifts against the replica's in
       proportion to the time step (2.61, 1.20 and 0.59 mV after 1 us at 57, 20 and
       10 ps), so RF figures depend on simulator settings. In this project the
       detector step at tt reads 0.78 mV in rx (trapezoidal, reltol 1e-6), 0.92 mV in
       envdet_rf and 1.01 mV in the eye bench's RF run (gear, reltol 1e-4, 20 ps).
     - serious
     - In part. The three figures came from three errors, none a drift with the step:
       rx read det - rep at two instants on 0.27 mV of carrier ripple; at reltol 1e-4
       Newton's charge error added up on the 28 GOhm gates and grew when the step was
       halved; and the trapezoidal rule detunes the tank with the square of the step,
       most at slow and fast. rx now takes 1 us means, and envdet_rf and the eye's RF run
       use the trapezoidal rule at reltol 1e-6 and 20 ps. In the sign-off run they read
       0.911, 0.911 and 0.889 mV at tt. The eye rows fell with the step, to 9.12 (tt),
       8.38 (slow), 6.25 (fast) and 6.30 sigma (slow at 70 C). rx's own step is still
       not converged at slow and fast.
     - ``make halving`` (rows ``rf_halving``, ``rf_spread`` and ``twin_null`` of
       ``signoff/long/halving.toml``) of 2026-12-26: envdet_rf and the eye's RF run move by
       at most 0.61% at every corner; rx, which keeps its truncation-error step (about
       72 ps) for its run time, moves 3.3% (tt), 13.3% (slow) and -7.8% (fast), so rows
       ``rf_halving`` and ``rf_spread`` stand in ``signoff/pending``.
   * - G3
     - After power-up the detector gates climb through a pseudo-resistor stack that is
       nearly off, so det reaches 0.15 V only after about 0.23 s (tt), 0.85 s (slow)
       and 0.45 s (ss, 1.32 V, 0 C); a brown-out to 0 V for 100 us drops both gates by
       about 0.12 V and takes about 200 ms to recover, and a 1 sigma stack mismatch then
       moves out - mir by 56 mV.
     - serious
     - Mended. Each gate has an nMOS switch to vgb, driven by a node hold that follows
       the supply up through 1 pF a side and falls once vbn runs (below 0.3 V after 0.8
       to 3.4 ms). A dropout to 0 V pushes hold under vss, and it returns with the
       supply, so the switches hold the gates again. The first correct mark after
       power-up now comes at 0.8 to 1.3 ms.
     - ``make powerup``, row ``powerup_first_mark``; the power-up table above.
   * - G4
     - .op at ss, 1.08 V, 0 C lands on a false state with the detectors off.
     - serious
     - Known: every receiver bench starts from guesses solved by continuation on the
       extracted netlist, and rows on det at rest catch a false point. At the ss,
       1.08 V, 70 C crossing the rx run fell to it on the drawn core until Newton's
       vntol was raised to 10 uV.
     - Rows ``det_rest``, ``rx_det_rest``, ``offset_det_rest``, ``headroom_det_rest``,
       ``envdet_det_rest``.
   * - G5
     - An RF eye run would take hours a corner.
     - minor
     - The eye runs at baseband with a stand-in step, about 6 minutes a corner; rx keeps
       one mark, about 6 minutes a corner. One whole ``bash .ci/run`` on a clean clone took
       22 min 46 s on 8 cores before the offset loop and 26 min 10 s with it (both
       2026-12-26), against the 30 minutes of the budget.
     - README, Verification.
   * - G6
     - The slow power-up "lock" was an abort at a sharp release, not the circuit.
     - minor
     - The hold now releases over 5 us; see the power-up table.
     - ``make powerup``.
   * - G7
     - T at ss, 1.32 V, 0 C is 11.8 mV, outside the 10.0 to 11.5 mV quoted, and the
       resonance figures disagreed between the netlist and the plan.
     - minor
     - In part: the match comment in ``ip/instar_afe.sp`` now quotes the match_ac run.
       T at the crossings is not tabulated yet; the threshold rows hold it at the three
       corners.
     - Rows ``match_resonance``, ``threshold_t``.

Reading of the power-on holds and the larger coupling
-----------------------------------------------------

The power-on hold of the detector gates, the 1.84 pF coupling capacitors, the guesses for
1.32 V and the new RF settings changed the plan, so it was read once more by a reader given
only the specification, the plan and a description of the changes. It worked by hand and
with small ngspice decks of its own (one detector half with its hold network, the bias as
switched sources), and saw no netlist of the coupling, gainstage, comparator or bias. Its
figures are those of its decks. The hold of the coupling (H1) came after this reading and
was not read by it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - H1
     - After a dropout to 0 V the coupling locks with dout high: outn stays about 40 mV
       under vthr, its strong path is open while dout is high, and only the always-on
       unit returns it (none of 100 marks read in 10 ms at tt and slow). A weaker unit
       for the droop row would make the lock last longer, and a reset from the detectors'
       hold is shorter than one strong-path time constant at slow.
     - serious
     - Mended. The coupling has its own hold, four times as slow as the detectors' (2 pF
       and a sink of six 0.5/20 um units on vbn), and spaceon is NAND(dout, holdb), so
       both strong paths stay closed while it is high. The first correct mark after a
       dropout comes at 1.5 ms (tt), 2.1 ms (slow) and 2.3 ms (fast). The run without the
       bench device that holds dout high was not made.
     - ``make powerup``, row ``dropout_first_mark``.
   * - H2
     - A brown-out that outlasts the bias (1 ms at 0.5 or 0.6 V at slow, in the reader's
       deck) drains the gates to about 0.27 V through the stack's forward-biased
       junctions, and hold comes back to only 0.43 to 0.52 V, so det stays under 0.15 V
       for 26 to 76 ms.
     - minor
     - Open. The brown-out bench dips for 200 us, which the receiver reads through within
       0.5 ms. Arming hold from the loss of bias rather than from a supply step is the
       planned fix.
     - Not run: brown-outs of 1 and 10 ms to 0.4 to 0.6 V.
   * - H3
     - The 177 Hz coupling corner at ff, 1.08 V, 70 C would be about 216 Hz if it had
       been taken with typical passives.
     - minor
     - No change: that crossing is taken with bcs passives (``crossings/crossings.toml``,
       ``ff_hot_low``), and the reader puts 3 sigma of unit mismatch at 187 Hz.
     - ``make crossings``, row ``coupling_corner``.
   * - H4
     - The RF settings could take rx from 5 to 6 minutes to 12 to 17 minutes a corner.
     - minor
     - rx keeps its own settings and takes only its step as 1 us means; envdet_rf and the
       eye's RF run take about as long as before. The halving test stays outside CI.
     - README, Verification (time of a whole CI run).
   * - H5
     - The false point at ss, 1.32 V, 0 C is avoided by guesses, not removed, and the
       guesses for three supplies do not cover every sample and crossing.
     - minor
     - Rows on det at rest in every bench that starts from the guesses, with samples
       where the bench has them, read a false point. A bias-current check in every
       operating-point bench is not built.
     - Rows ``det_rest``, ``coupling_det_rest``, ``match_det_rest``, ``offset_det_rest``.

Checked and found sound by that reading: the sink current of the hold (0.56 nA at tt), its
release times, slow ramps at fast (the follower's own gate current brings the gates to vgb
within about 2 ms where the switch never closes), the off switch's 90 fA of leakage, supply
ripple through hold (equal on both gates), the charge that the switch releases (0.35 mV,
common mode), the effect of the larger capacitors on the coupling ratio and the preamp
load, and the accuracy of the new RF settings. It did not rework two items that were
already open: the mark at the lowest-gain sample at fast (E2), which ``make eye-sample``
bears out (3.22 sigma), and the spread of det at rest with the passives (``make crossings``).

Reading of the offset loop
--------------------------

The offset loop (``ip/offsetloop.sp``) changed the plan, so it was read once more by a
reader given only the specification, the plan and a description of the loop. It worked in
small ngspice decks of its own: the preamp, the correction pair and tail and both sense
stacks on the kit's models, with an ideal bias, vpr chosen by the reader at each corner
(the description gave none), one det offset source in place of the kit's mismatch, and a
4/2 um correction pair (the loop's first sizing). Its figures are those of its decks. The
answers below were run on the receiver (``signoff sim signoff/instar.toml BENCH`` of
2026-12-26, extracted core, 20 mismatch samples where a row has them).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - J1
     - Leakage through the sense stacks, not the loop gain, sets the residual offset.
       The thin-oxide pair's gate current (0.6 to 0.9 pA at tt, 1.6 to 2.5 pA at fast for
       the 4/2 um pair) flows through the 28 GOhm stack, whose resistance rises about
       e-fold for each 30 mV its node falls against vpr, so the low side drops most. In
       the reader's deck a +2.7 mV det offset settles at -40 mV at tt (-17 mV from loop
       gain alone) and a 4 mV one at -99 mV and 25.5 dB at fast with the stack at its tt
       resistance.
     - serious
     - Mended in part. The pair is 2/1 um, a quarter of the gate area at the same IC
       (0.12). In the receiver the stack at fast is far less resistive than the reader
       assumed (vpr 0.249 V against out 0.335 V), and the held nodes sit 2.4 to 4.3 mV from
       their sense nodes there. Over 20 samples out - mir rests at -20 to +24 mV (tt), -24
       to +27 mV (slow) and -19 to +27 mV (fast), and the gain from det - rep to the slicer
       is 33.2 to 34.8 dB against the 32.2 dB floor. With the 4/2 um pair slow had reached
       -56 mV, with the held out node 80 mV above out. A leakage budget for the stack at
       every corner was not written.
     - Row ``sample_gain``; bench psrr (``out_mir_mv``, ``held_gap_mv``).
   * - J2
     - The operating point has false solutions with both held nodes about 0.3 V under
       out, where the pair in triode shunts out to mir and out - mir reads small. The
       reader's plain .op landed there in 10 of 15 runs, and 6 of 15 with a .nodeset.
     - serious
     - The receiver benches start from guesses solved with the loop in place
       (``scripts/nodesets.py``, whose first solve now starts from the designed bias levels),
       and the psrr bench prints each sample's larger held-node gap, which row
       ``loop_held_gap`` holds under 50 mV (0.35 to 21.5 mV over 60 samples). Two receiver
       runs from power-up with the loop sensing (seed 8 at fast for 1 s, seed 19 at slow for
       2 s) settle at out - mir of +7.4 and +0.7 mV, which the operating point of the same
       deck gives to within 0.7 mV. Those decks hold a bench device before the receiver, so
       their draws are not the psrr bench's samples of the same seeds.
     - Row ``loop_held_gap``; bench psrr.
   * - J3
     - At power-up both held nodes start at vss: the pair runs in triode and shunts out
       to mir (3 to 14 dB from det - rep to out - mir), and the held nodes take 25 ms
       (fast) to 0.4 s (slow) to pass 0.1 V.
     - minor
     - Mended. Two switches (``xpro``, ``xprm``) tie each held node to its sense node while
       the coupling's hold is high after power-up or a dropout. The coupling's hold inverter
       is now thick-oxide, because a thin-oxide gate at vdd leaked 15 nA out of hold at ff
       and 70 C and cut the hold short. The power-up table above gives the first correct
       marks with the loop in place.
     - ``make powerup``; rows ``powerup_first_mark``, ``dropout_first_mark``.
   * - J4
     - A long carrier keeps the loop from sensing while leakage walks the held difference:
       after 200 ms of carrier out - mir is -91 mV against -40 mV settled in the reader's
       deck (tt), and recovers in 20 to 50 ms.
     - minor
     - Open with the recovery from a strong carrier (D6, E5). In the receiver the held
       difference moves by 0.3 to 3.8 uV over the offsetloop bench's 0.5 ms of data (row
       ``loop_held_drift``, 20 uV); a 200 ms carrier was not run.
     - Pending ``blocking``; row ``loop_held_drift``.

Checked and found sound by that reading: the loop is stable with one dominant pole and
settles without ringing, the tail covers the widest sample, the loop's own pair adds about
1.1 mV sigma, opening the switches moves the held difference by 6 to 7 uV, the idle gate
stays shut through the longest run of spaces in PRBS-9 data and a one-sample dropout,
noise-driven false marks come about 5 ms apart, supply ripple through the new devices stays
above 80 dB referred to det, the loop adds about 4% to the input-referred noise, and it
draws about 0.12 uW. It did not run brown-outs, the real bias and hold, the comparator,
coupling and gate together in data, the kit's mismatch, the sf and fs corners or extracted
parasitics.

The receiver runs that came before that reading, and after it, found three faults of their
own, each kept in ``doc/failures.md``. A switch at out that closed in every space pumped the
held nodes on each mark (60 uV over one burst), so the loop now senses only when idle. The
idle timer's thin-oxide inverter leaked 15 nA out of its timing node at ff and 70 C, so it
and its pull-up are thick-oxide. With the stack wells on out or on the held nodes the held
difference moved by 68 or 34 uV over the offsetloop bench's data at fast, against 3.8 uV
with the wells on vgb.

Reading of the targets for the model, correlator and flow
----------------------------------------------------------

The targets of the model, the bit error rate, the correlator, the flow and the last two
planted faults were read once against the specification and the sign-off rules before the
work began. The reading worked by hand and simulated nothing. Figures in the last two
columns come from the runs named there (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run
   * - F1
     - A seeded PWL noise source for 20,000 bits needs a vertex every 0.5 us, 400,000 in
       all, and ngspice scans a PWL's vertices from the start at every step: 2.5 to 8
       minutes for the source alone.
     - serious
     - Mended. The noise is seeded trrandom (Gaussian, held 0.5 us), whose cost is the
       same at every step, and the data come from a filesource. The ripple steps through
       10, 20, 50, 100 and 200 kHz in one run, 4,000 of the 20,000 bits each, with its
       phase continuous. The model's run of 20,400 bits takes 92 to 107 s on one core of the loaded machine, and the whole bench 5 to 6 minutes.
     - Bench ber (rows ber, ber_bits).
   * - F2
     - The slicer's noise density is already shaped by the preamp pole; injected at the
       slicer or referred to det by the midband gain it passes the pole twice and reads
       too low, a false pass.
     - serious
     - Mended. The ber bench runs .noise of the transistors at its corner, refers the
       slicer's density to det - rep by the AC gain, and injects its rms over 1 to
       100 kHz at the model's input, so the model's own poles shape it. It prints the
       model's rms at the slicer beside the .noise integral (100 Hz to 10 MHz) and fails
       when they differ by more than 10%: the model reads 0.955 (tt), 0.963 (slow) and 0.943 (fast) of it.
     - Bench ber (model_noise_mv, noise_mv, noise_ratio).
   * - F3
     - At rest the gainstage is saturated, so the chain's gain from det - rep to the
       comparator inputs reads about 45 dB against 76 dB for a linear model.
     - serious
     - Mended. The model bench sweeps a source on the outn return down from vthr to the
       gainstage's trip (gout = gmir) with dout held low, and moves the model's
       threshold to its own trip; the largest difference at 1, 10 and 50 kHz is 0.07 dB
       (tt), 0.24 dB (slow) and 0.10 dB (fast).
     - Bench model (row model_gain).
   * - F4
     - A gainstage mirror of the wrong length moves the block runs and the chain alike,
       so model_gain does not move; a hold-off off by one passes unless two matches fall
       63 to 65 samples apart, and a dropped synchroniser stage moves wake by one clock.
     - serious
     - Mended. Row model_threshold bounds the model's threshold at the slicer within the
       eye budget (9 to 12.5 mV; 9.96 to 10.72 mV), and the planted fault
       gainstage_mirror_length (lower output-side mirror device at L 5 um) reads 17.8 mV
       (tt), 15.5 mV (slow) and 20.1 mV (fast), while model_gain stays within 0.13 dB.
       At L 1 um the trip at fast lay beyond the reach of the outn return, and a run with
       no figure is an error to signoff, not the row's failure. The wake bench checks each wake's clock exactly and sends patterns
       whose matches rise 63, 64 and 65 samples apart; the planted fault
       correlator_holdoff wakes twice at 64 and fails it, and a dropped synchroniser stage
       gives 16 failures on the digital stand-in (tests/test_wake.py).
     - Rows model_threshold, wake_logic; faults gainstage_mirror_length,
       correlator_holdoff.
   * - F5
     - A bench around the model cannot have no corners, since the model takes its
       parameters from block runs at a corner.
     - serious
     - Mended. The wake bench is a command bench at tt that lists its blocks in cell and
       runs them itself. The widening is made by moving the model's threshold and printed
       (tshift_mv, widening_us). The reset test is logic alone and keeps no_corners.
     - Bench wake (row wake_logic); bench reset (row reset_x).
   * - F6
     - With 3.1 us of widening an isolated space holds only two samples at some phases,
       so a dropout there cannot be read.
     - minor
     - The dropout is one sample of carrier missing inside the isolated mark, sent at the
       model's own threshold, and a wake is expected. rx now widens an isolated mark by
       2.16 us at tt (the figure was 3.1 us before the rework), and the widened group
       uses that figure.
     - Bench wake (case dropout).
   * - F7
     - A derate that the flow script reports about itself passes whether or not it was
       applied.
     - minor
     - Mended. flow/sta.tcl times one register-to-register path with and without the
       derate, and derate_pct is the ratio of the two arrivals (2.169 against 2.066 ns).
     - Bench flow (row flow_derate).

The plan's own findings that waited for these parts are now covered as follows. R1's model
case, the bit error rate with the threshold moved by the worst threshold_error sample
(1.86 mV) each way at -50 dBm, is run by ``make ber-sweep`` (``doc/ber_sweep.csv``,
no error in 20,000 bits at any corner with the threshold moved 1.86 mV either way). R7's cases (four phases, widening, 1% rate each way, a one-sample dropout,
pattern 0 at reset release) are cases of the wake bench, and the reset bench releases reset
with pattern 0, 0xFFFF and 0xB2E6. A5 and B5 are mended by the model: its coupling follows
the decision-directed circuit with the unit's exponential I-V, the node behind each switch
and the gainstage leakage at each corner (bench model), and the ber bench prints its settled
space and mark levels on random data beside those of the eye bench on transistors
(model -24.3 and +21.1 mV against -24.7 and +21.5 mV at tt, -24.5 and +20.5 against -25.0 and +21.0 mV at slow, -14.5 and +19.1 against -15.5 and +18.4 mV at fast).
