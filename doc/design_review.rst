NatTankVCO design review
========================

1 Scope
-------

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case
through the plan. The fix is now part of the design, and the last column names
the test or run that covers it, or says pending and why. No limit of the
specification was eased by any fix.

2 Limits, errors and mode changes
---------------------------------

The table below lists the findings on limits and mode changes.

==  ==============================================  ========  ==============================================  ===============================================
Id  Failing case                                    Severity  Fix                                             Covered by
==  ==============================================  ========  ==============================================  ===============================================
L1  Tail gate filter too slow for the 200 ns        high      A 60 ns wake pulse from an RC delay and CMOS    osc bench t90 at every corner (row startup);
    start-up (about 49 ns at ss_cold, and 0.9 V of            gates joins the filter capacitor through a      the fault boost_diode_units, caught by
    slew from a 100 uA reference)                             bypass to a boost diode ten times the           wake_settling in CI; tail_filter_units pending
                                                              reference, which charges it at 1 mA             (design failures, section 20)
L2  Power-down with the reference sink on leaves    high      ibias is disconnected from the diode and        pdown bench at every corner, printing idd_ua
    ibias floating towards the substrate junction             clamped to vss, vbp pulled to vdd, vbn and      and vibias_v
                                                              vvar to vss
L3  Start-up measured against the run's own end     medium    Final amplitude from a settled run, checked     tests/test_startup.py (dead, rising, settled
    passes a dead or still-rising oscillator                  for 0.7 V and 2 % over the last two 100 ns      and 30 % low cases); osc bench with two copies
                                                              windows
L4  Tail filter corner near 4 MHz leaves reference  medium    Running filter of 150 kOhm and 13 pF (about     pnoise bench prints the tail chain's share
    and mirror noise at 1 MHz unfiltered                      2 us, 80 kHz corner), bypassed only during the
                                                              wake pulse
L5  Swapped b1 and b2 escape a model fitted on      medium    Bank step fitted from b0 alone, bands 2 and 4   model bench at every corner (row
    codes 0, 1, 6 and 7                                       held out                                        model_agreement); the fault bank_bit_order,
                                                                                                              which swaps both gates in the tank and the
                                                                                                              drawn core, caught by that row with 2.49 to
                                                                                                              2.85 % at the three corners (CI on commit
                                                                                                              1cf7c93)
==  ==============================================  ========  ==============================================  ===============================================

3 Budgets
---------

The table below lists the budget findings.

==  =============================================  ========  ==============================================  =============================================
Id  Failing case                                   Severity  Fix                                             Covered by
==  =============================================  ========  ==============================================  =============================================
B1  One noise-started transient per point and per  high      One start-up transient per corner, one steady   CI wall time and each bench's CPU time, given
    injection needs about 376 CPU minutes                    run per tuning point, 32 injections in one run  in section 6 of the README
B2  Band span shrinks at ss_cold, leaving a hole   high      Band step cut near 1.5 %, varactor gates        tuning bench, five vctrl points in every band
    between bands                                            AC-coupled and biased from vvar                 at every corner; cross-corner runs pending
B3  Kvco through the 10 kOhm loop-filter           medium    Smaller band step lowers Kvco, and the loop-    pnoise bench prints pn_loop_filter_dbc and
    resistance eats the phase-noise margin                   filter share is printed apart from the row      pn_with_loop_filter_dbc
B4  Start-up margin set at the easiest corner      medium    gm Rp / 2 of at least 2 at every corner and     osc bench t90 and amplitude at ff_hot;
                                                             band                                            tuning bench amplitude in band 0 at ff_hot
==  =============================================  ========  ==============================================  =============================================

4 Ordinary operation
--------------------

The table below lists the findings on ordinary operation.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
O1  DC-coupled varactor gates reach accumulation at  high      Gates AC-coupled through 2.5 pF MIM and biased   project rows tuning_monotonic (fold_count at
    low vctrl, so the C-V curve folds                          through 2 MOhm from vvar at 0.21 V, and the      most 0) and varactor_gate_stress (peak Vgs at
                                                               n-well on vdd, so the gate cannot accumulate     most 1.98 V), tuning bench at every corner;
                                                               (plan changes, section 2)                        the folds met on the way are in sections 4
                                                                                                                and 5 of the design failures
O2  Reference and mirror noise reach the tap         medium    Filter of L4, and the whole tail chain counted   pnoise bench, tail_chain share at the tap
    unfiltered                                                 as one noise current into the tap
O3  DC-coupled buffer tail has no headroom           medium    MIM input coupling with a replica gate bias      tuning bench prints the buffer's gate bias and
                                                                                                                tail Vds at each corner
O4  Swing is voltage-limited above about 4.5 mA      low       Tail current set at the knee of amplitude        make tail-sweep (Tail current sweep, section
                                                               against current; the sweep found no knee up to   1): 1.313 V and 10.60 mW at 4.43 mA
                                                               6.1 mA, so the tail sits at 4.43 mA, inside the
                                                               14 mW limit
O5  Coil loss left out of the estimate               low       Coil counted as 4kT/Rp at the tank, Rp from an   pnoise bench prints coil_rp_ohm and the coil's
                                                               AC run of the coil in the same bench             share
==  ===============================================  ========  ===============================================  ===============================================

5 Second review
---------------

A second reading of the plan found the cases below. R3 and R4 were run on
the schematic at the typical corner and fixed in the benches and in the wake
path (section 2 of the design failures). R1 and R2 concern the drawn core,
which is not built yet; they stand in ``signoff/pending``.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
R1  Only the leaf cells are drawn, so a missing or   high      The assembled core (pair, tail, tank and every   pending: the core's layout is not built yet
    shorted strap between them passes DRC and LVS              strap between them) is the drawn cell for DRC,
    and is never extracted                                     LVS and extraction; only the coil and its
                                                               lead-ins stay a model
R2  Only amplitude is judged on the extracted core,  high      tuning, osc and pnoise also run on the           pending: needs the extracted core
    so a 60 fF wiring error can open a hole in the             extracted core with coil, buffer and bias, held
    band coverage unseen                                       to the same limits in added rows
R3  Start-up t90 measured against an amplitude       medium    The osc bench runs a second copy from its own    osc bench and tests/test_startup.py (a start-up
    still settling through the tail filter                     operating point (tail gate settled, wake low),   ending 30 % low against the settled copy)
                                                               and t90 is measured against its amplitude
R4  Varactor gates behind megohms settle in          medium    Each tuning point is its own transient, with     tuning bench prints each point's gate offset,
    microseconds, not in the 30 ns of a stepped                the gates started where their cycle mean         and measure/tuning.py rejects a point over
    tuning run                                                 equals vvar                                      10 mV (tests/test_tuning.py)
==  ===============================================  ========  ===============================================  ===============================================

6 Review of the plan changes
----------------------------

The plan changes (varactor well on vdd, the wake path's own boost node and
the benches' settled starts) were read by a reviewer who saw only the
specification, the plan and the changes. The table below lists each finding
and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
C1  vvar no longer tracks the pfet threshold, and    high      Derive vvar from a replica varactor device, if   tuning bench at every corner (band_coverage
    body effect moves the C-V transition, so a                 the runs show the span lost                      met with 5.55 MHz at ss_cold in CI); band 0
    shifted curve can leave the channel uncovered                                                               spans 96.9 MHz there, pending as band_span;
                                                                                                                cross-corner runs pending
C2  Peak Vgs of the varactor has about 10 mV of      medium    Hold the peak Vgs in a row at every corner       project row varactor_gate_stress at every
    margin at ss_cold                                                                                           corner (1.9588 V at ss_cold in CI, after the
                                                                                                                miss of section 6 of the design failures);
                                                                                                                mismatch of the tuning bench not run
C3  The boost node's offset from vbp is left to      medium    Check the start-up in mismatch                   osc bench's ten mismatch samples at tt give
    settle through the 2 us filter                                                                              t90 of 41.6 to 46.9 ns against each sample's
                                                                                                                settled copy (signoff run in CI);
                                                                                                                mismatch at ss_cold and ff_hot not run
C4  The boost could charge a tenfold filter          medium    Show the faulted run failing                     the fault tail_filter_units, caught by the
    capacitor within the pulse and mask the fault                                                               row startup in the first cut's CI; since the
                                                                                                                core is drawn its patch no longer reaches the
                                                                                                                benches (design failures, section 20)
C5  The model bench may start its varactor gates     low       One start routine and tolerance in both          model bench: each point starts its gates from
    differently from the tuning bench                                                                           the shift predicted by the points before,
                                                                                                                reruns above 6 mV and rejects a point above
                                                                                                                10 mV from vvar, as the tuning bench does
C6  The tuning bench's CPU time was not budgeted     low       Measure CI's wall time and each bench's CPU      section 6 of the README
                                                               time
==  ===============================================  ========  ===============================================  ===============================================

7 Review of the first cut
-------------------------

The first cut was read as at a design review: its netlists, the log of a CI
run on a clean clone, and the waveforms of the osc, tuning and pnoise benches
at tt, ss_cold and ff_hot, all on the schematic. The table below lists each
finding and what covers it now.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
V1  Band coverage held by luck: 5.55 MHz at          high      Tank resized for a span of at least 160 MHz a    project rows band_span, band_coverage_margin
    ss_cold, spans of 76 to 97 MHz against steps of            band, a step of at most the span less            and kvco_channel on the extracted core at
    29 to 42 MHz, the C-V transition at the top of             123.5 MHz, edge budgets at the corners and       every corner; the crossings sweep
    the window                                                 Kvco at most 300 MHz/V                           (``make crossings``)
V2  Start-up copy at 91.0 % of the settled copy at   high      Start-up and settled transients of one netlist   project row wake_settling at every corner, and
    ss_cold and 101.7 % at ff_hot, so t90 passed by            in one run; a trim amplifier lands the boost     wake_settling_mismatch across ten samples at tt
    one point                                                  node on vbp during the pulse (plan changes,      (osc bench, measure/wake.py and its tests); the
                                                               section 8)                                       trim loop's stability is pending
V3  The coil follows temperature but not the metal   medium    Every metal resistance of the coil scales with   coil bench at each corner (Tank coil model,
    corner                                                     the corner's met5 sheet resistance rm5           section 2.6); crossing ff_hot_high_passives
V4  The extracted core numbers each finger as a      high      Noise sources grouped by model and nets from     tests/test_netlist.py; pnoise bench on the
    device, so name patterns match nothing and                 ngspice's flattened listing; parallel fingers    extracted core at every corner;
    transients slow down                                       merged into one instance in the project's own    tests/test_merge_fingers.py
                                                               extraction
V5  CI took 124 CPU minutes before extraction        medium    One transient a tuning point, one netlist for    CI wall time and each bench's CPU time, README
                                                               the osc bench's two transients, shorter pnoise   section 6
                                                               transients, merged fingers
V6  Peak varactor Vgs 21 mV inside its limit at      medium    Peak Vgs held at every corner, crossing and      project row varactor_gate_stress; the
    ss_cold, and no mismatch away from tt                      mismatch sample                                  crossings and mismatch sweeps (``make
                                                                                                                crossings``, ``make mismatch``)
==  ===============================================  ========  ===============================================  ===============================================

8 Review of the revised plan
----------------------------

The revised plan was read, with the specification alone, by a reviewer who
had no part in it. The table below lists each finding and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
D1  Centring band 4 leaves the fast corner short     high      Edge budgets: band 0 at 0.3 V at least           tuning bench prints band0_top_mhz,
    (band 7 at 1.5 V near 2388 MHz at ff_hot)                  2503.5 MHz at the slowest corner, band 7 at      band7_bottom_mhz and band4_mid_mhz; rows
                                                               1.5 V at most 2380 MHz at the fastest            crossing_band_top and crossing_band_bottom of
                                                                                                                the crossings sweep
D2  Low-resistance passives at -40 C raise the       high      Coupling divider sized for the cold low-         rows varactor_gate_stress and
    swing and the peak Vgs to about 2.10 V                     resistance crossing, coil on the corner's        crossing_varactor_gate_stress at
                                                               metal                                            ss_cold_low_passives and
                                                                                                                ss_cold_low_passives_high_supply
D3  Varactor gates recover through megohms for       medium    Gates tied to vvar through 2 kOhm and a switch   project row wake_frequency at every corner;
    microseconds after wake, so the start-up                   while the wake pulse is high, vvar held by a     wake_frequency_mismatch pending, 3 of 10
    frequency sits 6 to 26 MHz high                            copy of its leg (plan changes, section 8)        samples over 0.1 % (design failures, section
                                                                                                                18); the reset switch's leakage is pending
D4  Two copies in one netlist get two mismatch       medium    Start-up and settled transients of one netlist   osc bench; rows amplitude_mismatch,
    draws                                                      in one ngspice run                               symmetry_duty, symmetry_amplitude and the wake
                                                                                                                rows across mismatch
D5  CI after extraction does not close at the        medium    CPU budget a bench, one extracted osc run timed  README section 6; plan changes, section 5
    first cut's packing                                        first, and parallel fingers merged through
                                                               signoff's extracted key
==  ===============================================  ========  ===============================================  ===============================================

9 Review of the plan changes after drawing
------------------------------------------

The plan changes of this step (merged-finger extraction, noise groups,
varactors of two thresholds, the wake reset and boost trim, the re-centring
and the gate names) were read, with the specification and the plan alone, by
a reviewer who had no part in them. The reviewer worked the cases below by
hand, with no simulation. The table below lists each finding and what covers
it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
E1  Varactor fingers of 50 um carry about 48 Ohm of  high      Fingers of 5 um or less, contacted at both       pending as varactor_gate_resistance; every
    gate poly a side, a branch Q near 1.6 and a                ends, with the estimated gate resistance in      bench sees it since the extraction carries
    tank Q near 4, which no bench sees                         the netlists and a branch Q row                  gate resistance (section 11, F1)
E2  The off reset nfet conducts when the gate        high      A reset switch that stays off with a terminal    pending as reset_switch_leakage (design
    swings to about -0.46 V at Vctrl 0.3 V,                    at -0.5 V, and a bench of the gate's average     failures, section 12: 72 nA at ff_hot in a sine
    pumping the gate mean over microseconds                    current                                          test)
E3  The core's schematic carries no wire loads, so   medium    Wire loads from the extraction on the            the benches and sweeps run on the extracted
    it runs about 4 % high against the extracted               schematic, or every figure taken on the          core (plan changes, section 9); the model is
    core                                                       extracted core                                   fitted from runs of the extracted core
E4  CPU of the longest configuration near 200        medium    Time one extracted CI run, cut bench cost        README section 6 (CI wall time and each bench's
    minutes at a 1.35 slowdown                                                                                  CPU time); osc_cpu_budget pending
E5  The boost trim amplifier is a feedback loop      medium    A loop-gain bench with its phase margin at       pending as trim_amplifier_stability; its
    with no stability bench                                    every corner                                     settling is seen in wake_settling at every
                                                                                                                corner
E6  gatep and gaten are not ports, so the extracted  low       Named nets that are not ports, checked present   the benches start and read xcore.gatep on the
    net might lose its name                                                                                     extracted core (osc and tuning at every corner)
E7  The gate bias resistors act through Kvco, which  low       Count them as a frequency-noise term             pnoise bench prints varactor_bias_fm, added to
    a tank injection misses                                                                                     the total
==  ===============================================  ========  ===============================================  ===============================================

10 Findings of the model and the datasheet
------------------------------------------

Building the model bench on the extracted core showed the cases below. They
are faults of the drawn bank and of the benches, found by running them, not
by a review of the plan, and the bank's fix keeps its topology and its
switch width a bit, so no fresh review of the plan was run. The table below
lists each case and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
M1  The drawn bank is not binary: bits 1 and 2 add   high      Unit cells, each with its own MIM, switch,       tuning bench at every corner (bits 1 and 2 at
    2.2 to 2.4 and 4.6 to 5.1 steps, so the model              pull-up and plate strap (design failures,        2.005 to 2.014 and 4.029 to 4.053 steps at
    missed bands 4 to 7 by up to 1.26 %                        section 22)                                      tt); model bench (row model_agreement)
M2  The tuning bench reads its points 25 to 40 ns    medium    Start vctrl above its source by its predicted    model bench (design failures, section 23);
    after the start, while vctrl is still 60 to 90             dip, as the model bench does                     the tuning bench reads each point at a settled
    mV below its source, so its frequencies read                                                                vctrl (section 11, F3)
    0.3 to 0.7 % high
M3  The model's jitter coefficient comes from a      low       Take the tap's DC ISF from frequency pushing     pending as model_jitter_coefficient, with the
    reduced phase-noise estimate, which first left             at the settled point, with the vctrl dip taken   model bench's and the pnoise bench's figures
    out the tail chain, 48 % of the pnoise bench's             out; its white term is still left out
    estimate at tt
==  ===============================================  ========  ===============================================  ===============================================

11 Review of the drawn core
---------------------------

The drawn and extracted core was reviewed at commit 1663a94 with runs on the
merged extraction, with and without gate resistance added by hand. The fixes
of this step make the benches see the losses that the review found, at the
four locked corners; the tank itself is not changed, so every row that it
misses stands in the pending list with its figure, open for the redesign.
The table below lists each finding and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
F1  The varactors' 50 um fingers carry about 48 Ohm  high      The extraction step adds each drawn MOS's gate   tests/test_gate_resistance.py; every bench and
    of gate poly a side, which the kit's models and            poly and contacts and each varactor's channel    the core's configuration at the four corners on
    a capacitance-only extraction both leave out;              (scripts/gate_resistance.py), and every bench    the annotated extraction (varactors' own Q 0.89
    with it the core no longer oscillates at ff_hot            simulates that netlist; short varactor fingers   at tt in the varactor bench); open for the
                                                               are the redesign's                               redesign, pending as varactor_gate_resistance
                                                                                                                and core_amplitude
F2  No locked corner is hot with high-resistance     high      ss_hot locked; the osc bench prints the tank's   osc bench at the four corners (coil_loss_share
    passives; at ss, 1.62 V, 85 C the tank loses               effective parallel resistance beside the coil's  33.4 % at tt and 64.8 % at ss_cold, no
    more than the tail replaces (about 220 Ohm                 own, and the row coil_loss_share holds the coil  oscillation at ss_hot and ff_hot); open for the
    against the coil's 300 to 350 Ohm)                         at 75 % of the tank's conductance or more        redesign, pending
F3  The tuning bench reads each point while vctrl    high      Each point starts from a kick with vctrl and     tests/test_tuning.py (a point with vctrl off is
    is still 60 to 90 mV under its source, so its              the gates at their settled levels, is rerun by   rejected); tuning bench at the four corners
    frequencies read 0.3 to 0.7 % high                         a secant, and is rejected if its mean vctrl is   (tank document, section 5)
                                                               more than 1 mV from its source
F4  The off reset nfet conducts when the gate        medium    A reset path that leaks at most 1 nA at every    open for the redesign, pending as
    swings below vss, 72 nA at ff_hot                          corner, with a bench                             reset_switch_leakage
F5  The trim amplifier has no loop bench, and the    medium    A loop bench with its phase margin, and the      open for the redesign, pending as
    model's jitter coefficient leaves out the                  model's coefficient from the pnoise bench's      trim_amplifier_stability and
    tail's white noise                                         noise terms                                      model_jitter_coefficient
F6  The tap's wire runs beside tankp only (7.7 fF    low       The same neighbours for both tank nodes where    open for the redraw; not changed in this step
    to tankp, none to tankn)                                   the redraw moves the tap
F7  At ss_hot in band 7 at 1.5 V the oscillator      high      A small-signal bench gives gm Rp / 2 from an AC  tests/test_margin.py; margin bench at the four
    does not start: gm Rp / 2 about 1                          run at the operating point in every band at      corners (0.637 at ss_hot to 0.923 at ss_cold on
                                                               vctrl 0.3 and 1.5 V, with the row                the annotated extraction); open for the
                                                               startup_margin at 2 or more                      redesign, pending
==  ===============================================  ========  ===============================================  ===============================================

12 Review of the revised plan
-----------------------------

The plan revised for findings F1 to F6 was read, with the specification
alone, by a reviewer who had no part in it. The table below lists each
finding and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
G1  The tuning budgets fail at ss_hot, 6.1 % below   high      Every span, step, Kvco and edge budget held at   tuning bench at ss_hot in CI; open for the
    tt, where spans and steps shrink about as f                ss_hot too                                       redesign, since with the gate resistance no
    cubed                                                                                                       tuning figure is printed at any corner (pending
                                                                                                                as band_coverage)
G2  The amplitude, tail and power budgets            high      The tail set by one joint case at ss_hot with    open for the redesign, pending as
    contradict each other: 0.84 V at ss_hot needs              power at most 13 mW at tt, the buffer cut to     amplitude_budget
    6.3 to 6.6 mA in band 7, 14.0 to 14.5 mW at tt             0.6 to 0.8 mA and the losses that are not the
                                                               coil's cut
G3  The annotation as first planned misses each      high      The annotation adds the contacts, counted in     tests/test_gate_resistance.py (both contact
    finger end's poly contact (152 Ohm) and the                the drawn cells, and the channel, from the       styles, the channel, a merged device, missing
    varactor's channel, so a 4 um finger's Q is                kit's models at full inversion, each following   sizes); make extract prints the largest added
    near 43, not 125                                           the corner                                       resistance of each model
G4  The CPU budget does not close with four corners  medium    The bench plan re-cut before the fourth corner,  README, section 6, with the CI run's CPU
    (about 125 CPU minutes of benches beside 23 of             each line with its measured CPU
    fixed work)
==  ===============================================  ========  ===============================================  ===============================================


13 Review of the annotated benches
----------------------------------

The benches on the extraction with gate resistance were reviewed with runs
of one varactor finger of the kit's model, quasi-static and with BSIM4's
non-quasi-static switches on in a copy of the kit's subcircuit, against the
annotation. The fixes of this step make the benches see the channel's loss
over the tuning window. The tank itself is not changed, so every row that it
misses stands in the pending list with its figure. The figures below are from
``signoff sim`` of each bench named, on the extracted core at the four locked
corners. The table below lists each finding and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
H1  The annotation takes each varactor's channel at  high      The channel is fitted in make extract to one     tests/test_channel_fit.py (a linear R-C of
    full inversion, where an inversion-mode                    finger of the kit's model with acnqsmod and      known loss in both fits);
    varactor's Q is highest; with the kit's                    trnqsmod on, at every 0.05 V of Vctrl, at its    tests/test_gate_resistance.py (corners, points
    non-quasi-static switches on, the whole                    own gate level, at three processes and three     between, a missing point, corner or fit);
    oscillator at tt runs 25 % lower in amplitude              temperatures, small-signal and in a transient    varactor bench at the four corners (loss error
    and 0.99 % higher in frequency                             (scripts/channel_fit.py); its value follows      51.16 to 4391.01 %, pending as
                                                               tune and channel_fit; a varactor bench compares  varactor_channel_fit); osc bench at tt 0.352 V
                                                               every device with the switched model. The tank   and 2443.1 MHz against 0.429 V and 2431.7 MHz
                                                               is the next step's
H2  The tuning bench stops at the first unsettled    medium    Every point is run and printed with its          tests/test_tuning.py; tuning bench at the four
    point, so no tuning row has a figure and a                 settling; an unsettled or dead point is printed  corners (23 of 40 points unsettled at tt, 15 at
    redesign has no table                                      as such, the bench gives no figure and fails     ss_cold, 38 at ss_hot, 28 at ff_hot, every one
                                                               its rows                                         printed)
H3  The margin bench reads Vctrl 0.3 and 1.5 V       medium    The margin bench reads 0.3, 0.9, 1.2 and 1.5 V   margin bench at the four corners (0.637 to
    only, while the varactors lose most in the                 in every band with the small-signal fit          0.923, least in band 7 at 1.5 V; every band at
    window's middle                                                                                             0.9 V under 0.84 at ss_hot); pending as
                                                                                                                startup_margin
H4  The channel's corner scaling is a quadratic      low       Left as it is while the locked corners are tt,   tests/test_gate_resistance.py names the corners
    over the kit's oxide corner parameter, which               ss and ff; temperature goes through tc1 and tc2  it covers (tt 27 C, ss -40 and 85 C, ff 85 C)
    holds only at tt, ss and ff                                fitted at -40, 27 and 85 C
==  ===============================================  ========  ===============================================  ===============================================

14 Review of the plan after the annotated benches
-------------------------------------------------

The plan revised for finding H1 was read, with the specification and the
review of the annotated benches alone, by a reviewer who had no part in it.
J4 is fixed in the benches of this step. J1 to J3 and J5 belong to the
tank's redesign and the reset's step that follow, and say so. The table below lists each finding and what covers it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
J1  The tank-loss budget lets the joint tail case    high      Tank loss taken from the joint case: at least    the tank's redesign, the next step; pending as
    at ss_hot in band 7 at 1.5 V break the power               216 Ohm there, a tail of at most 6.1 mA and a    amplitude_budget and coil_loss_share
    row                                                        buffer of 0.6 mA
J2  Most of the varactor geometry window fails the   medium    Fingers of about 2 um at L 0.15 um; the Q        the varactor bench now gives that Q at the four
    Q budget; a 4 x 0.15 um finger's whole Q is                budget is the switched model's small-signal      corners (0.547 to 0.793 on the present 50 um
    about 37 at tt                                             loss with the gate network                       fingers, pending as varactor_q_inversion and
                                                                                                                varactor_q_worst); the fingers are the next
                                                                                                                step's
J3  Grouped gates raise the bias resistors' phase    medium    Each group's gate network at most -124 dBc/Hz    the next step's, with the groups; the tank has
    noise to about -113 dBc/Hz at 300 MHz/V                    at the channel's Kvco, from that group's own     one gate level a side today
                                                               df/dV
J4  One channel resistance against Vctrl from one    high      Each class of finger and gate levels is fitted   tests/test_channel_fit.py;
    finger in one transient is wrong for a grouped             at its own levels, in a small-signal and a       tests/test_gate_resistance.py (the fits not
    tank and for the AC runs                                   transient fit, and the deck parameter            swapped); varactor bench at the four corners,
                                                               channel_fit chooses the fit                      every device at its own level
J5  The gate reset ends with the wake pulse while    high      The gate reset released on its own delay, about  the reset's step after the redesign; pending as
    the tap still falls, so the gates sit 0.8 to               170 to 180 ns after enable                       wake_frequency and reset_switch_leakage
    2.5 % off in frequency at 200 ns
==  ===============================================  ========  ===============================================  ===============================================

15 Findings of the datasheet's power-down
-----------------------------------------

Transient runs that cycle pd on the datasheet's drawing showed the case
below. It is a fault of the datasheet's text alone, found by running the
block, not by a review of the plan, and it changes no circuit, so no fresh
review of the plan was run. The table below lists the case and what covers
it.

==  ===============================================  ========  ===============================================  ===============================================
Id  Failing case                                     Severity  Fix                                              Covered by
==  ===============================================  ========  ===============================================  ===============================================
P1  Datasheet claimed an instant stop at pd, a       medium    Sections 1, 6, 8 and 12 corrected                pd cases (datasheet, section 3); startup
    whole wake-up after any power-down, 0.1 % from                                                              pending
    200 ns, and no pd sequence at power-up
==  ===============================================  ========  ===============================================  ===============================================
