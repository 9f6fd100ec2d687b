Design review
=============

This table keeps every fault that the reviews of the plan found, the faults that the first
simulations found in the plan itself, and what became of each. A case marked *open* is on
``signoff/pending``. Figures are from ``signoff sim signoff/ticstart.toml BENCH`` at the corner
named, unless the entry says otherwise. Since the ring was drawn, every bench that holds the ring
simulates it extracted from ``build/layout/sbi_ring.gds`` with its well diodes from the drawn
areas, and since the detector was drawn (R1) every bench that holds it simulates it extracted the
same way. Since R4 every block of the first chain is drawn and simulated extracted; the low-input
ring is a schematic. Figures in the
first two tables that predate the drawn ring say so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run or test that covers it
   * - 1
     - At 80 mV the ring's switching point moves with the pfet threshold, which shifts about
       90 mV between tt and ss or ff against about 20 mV for the nfet. A stage centred at tt
       leaves the window at ss 0 C or ff 70 C and the ring does not start.
     - fatal
     - The error budget is kept in mV of switching point. The main nfet was widened until the
       margins at ss 0 C and ff 70 C were equal (attempt 2 of 3, see ``doc/failures.md``), and
       the self-bias wells pull the point back toward the middle at both ends. Attempt 3
       (adaptive well bias) was not needed.
     - ``ring80`` at tt, ss_cold and ff_hot, each at 0 and 70 C: worst swing 65.7 % at ss_cold
       0 C with the first-cut stage on the schematic. With the three-finger stage of L3 and the
       extracted ring, see L3. The switching point against corner and temperature is in
       ``doc/device_tables.md``.
   * - 2
     - A detector threshold that balances an nfet against a pfet moves with the pfet and leaves
       0.45 to 0.65 V at ss 0 C and ff 70 C.
     - serious
     - The trip is set by nfets alone, but not by their thresholds: at the pA currents that the
       rail budget allows every device is deep in subthreshold, so the thresholds of like
       devices cancel and the trip is a ratio of identical 1/7 units. It follows absolute
       temperature (0.48 V at 0 C, 0.62 V at 70 C) and the corners agree within 15 mV.
       pfets only mirror and switch.
     - First cut: ``detector`` at every corner at 0 and 70 C, 0.478 to 0.617 V. That detector
       lagged the pump (L1) and was replaced; the present one is under L1 and L4.
   * - 3
     - At the VIN step, with RAIL at 0, the stop gate cannot drive G, and the header's gate
       couples up with VIN and starves the header.
     - serious
     - A 1/4 nfet from G to VSS gated by VIN, and a 320 fF clamp on G. The clamp was kept
       small because of case 1 of the second review below.
     - ``g_peak_mv`` in ``ring80`` (7.6 to 12.9 mV), ``ready`` (19.5 to 28.1 mV) and ``ramp``
       (1.3 mV at tt).
   * - 4
     - With the pump's deep n-wells on VDDR, the upper p-wells are forward biased and clamp
       RAIL near 0.7 V at ff_hot.
     - serious
     - Each pump stage's deep n-well and pfet n-well sit on that stage's output, its p-well
       on its input.
     - ``settle`` at every corner: RAIL 0.877 V (ss_cold) to 1.013 V (tt); largest p-well
       forward bias 196 mV, at ss_cold.
   * - 5
     - An event-free model settles near 0.9 V while the transistor chain hiccups between the
       detector's trips after READY, so the two disagree by far more than 10 %.
     - fatal
     - The transistor side of the comparison runs the stop-open chain, and the model carries
       the detector's supply current as a sink.
     - ``model`` at every corner (``make record`` on commit fb11cea): the stop-open chain on
       transistors against the model with its fitted rail-load sink, 0.30 % apart at tt,
       1.78 % at ss_cold and 0.77 % at ff_hot, 200 periods after the step.
   * - 6
     - Below about 50 mV of RAIL, READY is a leakage ratio of RAIL and can pass RAIL/2, so a
       pump that stalls at 0.4 V would pass the start-up rows.
     - serious
     - READY counts as high only above both 0.225 V and RAIL/2, at its first such crossing,
       and ``rail_at_ready_v`` is printed.
     - ``tests/test_measure.py``: a rail that stalls at 0.35 V with READY at 0.6 of it gives
       ``ready = 0``, and a garbled record fails. The review's own case (a 0.4 V rail with
       READY at 0.6 of it, so 0.24 V) counts as high under this rule, since 0.24 V is above
       both bounds. It stays in as a listed miss (``ready_floor_review_case``).
   * - 7
     - With EN low at 0.8 V of RAIL the detector holds READY high, so READYB alone cuts the
       header and a stop gate with a missing EN device still passes.
     - serious
     - The EN case of ``quiet`` runs the stop-open chain, in which READYB is tied to RAIL.
     - ``quiet`` at ff_hot, 300 mV: 0.018 nA. The planted fault
       ``tests/faults/stop_gate_no_en_pmos.patch`` must fail ``quiet_current_disabled``.
   * - 8
     - Magic extracts wells as plain capacitance, so LVS against a schematic with well diodes
       fails, and an extraction without them flatters the ring.
     - serious
     - LVS without well diodes, and the kit's well diodes added back from the drawn areas
       for the ring rows.
     - The drawn ring: ``signoff run signoff/sbi_ring.toml`` (Magic and KLayout DRC, LVS
       against ``sbi_stage`` without diodes), and ``circuits/sbi_ring_wells.spice``, which
       ``layout/sbi_ring.py`` writes from the drawn well areas and which every bench places
       beside the extracted ring. Magic's own area capacitance of the wells stays in the
       extracted netlist too, which counts about a third of the p-well junction twice and only
       slows the ring.
   * - 9
     - A fast floor at ss_cold forces 3.5 to 6.6 MHz at tt, where the pump and buffer take
       10 to 20 uW.
     - serious
     - Flying capacitors of 2 pF. The ring turned out far slower than the plan assumed (see
       the first finding of the simulations below), so power is three orders of magnitude
       under the limit.
     - ``ready`` at tt: 3.6 nW from the step to READY. ``settle`` at ss_cold.
   * - 10
     - The buffer's leakage and edge charge load the header, so VDDR and the clock sag.
     - serious
     - Header pfet 50/0.35 and a 20 pF store on VDDR; since L3 the header is 90/0.35 in two
       fingers with its n-well on VSS. The buffer draws 1.75 nA at 80 mV, tt, and about 0.4 pC
       an edge at 200 mV.
     - ``vddr_drop_pct`` in ``ring80`` at every corner.
   * - 11
     - Fixed stop times cannot serve a ring whose period spreads over three decades, so CI
       times out.
     - serious
     - Every ring bench measures the ring's period in a short first run and sizes its
       transient and its largest step from it. ``ready`` stops 30 periods after READY and
       ``ramp`` once READY is up.
     - The whole CI run; CPU times from ``report.json`` are in the README.
   * - 12
     - The combined models lack ``ps2nw``, so a netlist with it stops on an unknown model.
     - minor
     - ``models/wells.spice`` brings in the kit's card with its corner multipliers, through
       ``[spice] include``.
     - Every bench with a ring.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run or test that covers it
   * - R2.1
     - Charging G at READY from a 5 pF RAIL drops RAIL below the lower trip, READY falls and
       the ring runs on. No row saw it, because ``ready`` takes the first crossing and
       ``quiet`` holds RAIL.
     - serious
     - G carries about 0.38 pF in all, which costs RAIL 27 to 45 mV at the trip, against
       90 to 119 mV of hysteresis. The VDDR store was cut from 200 pF to 20 pF so that the
       ring stops within a few periods of READY.
     - The project's row ``ready_holds`` (READY stays high until the ring has stopped): met
       at every corner.
   * - R2.2
     - A ring window of 1 to 2.5 MHz at tt leaves the pump too weak at ss_cold to hold 0.75 V
       against 3 nA.
     - serious
     - The ring is in fact far slower (9.3 kHz at tt, 640 Hz at ss_cold), so the same
       constraint was met from the other side: the whole RAIL load at ss_cold is a few pA
       (detector 9.7 pA at 0.75 V).
     - ``settle`` at ss_cold: 0.877 V.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run or test that covers it
   * - S1
     - The plan's frequencies assume far stronger nfets. nfet_01v8_lvt gives 0.1 nA/um at
       200 mV, tt, at any length from 0.35 to 4 um, so an eleven-stage ring runs at 9.3 kHz
       at tt, 640 Hz at ss_cold and 146 kHz at ff_hot. The pump's output resistance is
       hundreds of Mohm at tt and about 10 Gohm at ss_cold.
     - serious
     - Every load on RAIL was budgeted in pA at ss_cold and nA at ff_hot. The pump's pfets
       (2.4/1) balance their on-current at ss_cold against their leakage at ff_hot.
     - ``settle`` and ``ready`` at every corner.
   * - S2
     - The combined models give pw2dn and ps2dn a series resistance of 900e-12 ohm. The
       node that it adds has a conductance near 1e10 S, whose rounding error swamps pA well
       currents: the ring stalled at ff 70 C, 80 mV, and the pump stopped on a time step.
     - serious
     - Every well diode is the kit's own card from ``libs.tech/ngspice/parasitics``
       (900 ohm), with its corner multipliers, in ``models/wells.spice``.
     - ``ring80`` at ff_hot, 70 C.
   * - S3
     - ngspice's default gmin of 1e-12 S across every junction is as large as the currents
       at ss 0 C: the ring's swing fell to 43 % and the detector's trip rose past 0.65 V.
     - serious
     - ``gmin=1e-15`` in ``[spice] options``.
     - ``ring80`` and ``detector`` at ss_cold, 0 C.

Review of the whole chain
-------------------------

The whole chain was read and run on the schematics, with the project's benches also run at the
crossings of the ranges. Two binding rows failed in ordinary operation though every locked row
printed met (L1, L2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run or test that covers it
   * - L1
     - RAIL at READY in ``ready`` was 0.600 to 0.746 V over the corners at 0 and 70 C, five of
       six points above 0.65 V, while ``detector`` read 0.478 to 0.617 V on a ramp about 3000
       times slower than the pump's. The detector's pA branches and its 206 fF bias hold lagged
       a rising RAIL.
     - serious
     - A new detector (``doc/failures.md``, redesign 4): eight 1/8 diode nfets with 300 fF across
       every leg and trimmed MIMs to VSS hold each tap at k/8 of RAIL at any slope; a 2/4 sink on
       tap 3 against four mirrored copies of nine zero-drive 4/0.5 nfets. ``detector`` runs a slow
       ramp and ramps at 0.1 and 25 V/ms. At 25 V/ms (ff_hot at 300 mV only) READY still rises
       late, at 0.77 V, and in ``ready`` at 300 mV, ff_hot, RAIL is 0.755 V at READY: both
       *open*, with the reason on the pending list.
     - Locked row ``detector_trip_rise_chain`` (``ready``): 0.517 and 0.613 V (ss_cold, 0 and
       70 C), 0.548 and 0.641 V (tt), 0.561 and 0.639 V (ff_hot). ``detector_trip_rise_pump_slope``:
       0.576 to 0.617 V. ``detector_trip_rise_chain_300mv``: 0.567 V (ss_cold), 0.640 V (tt),
       0.755 V (ff_hot, open). ``detector_trip_rise_fast``: 0.767 V (ff_hot, 70 C, open).
   * - L2
     - With no main converter, READY stayed high while RAIL sagged to 0.25 V (tt) and 0.29 V
       (ss_cold); at ss_cold the chain sat for about 270 ms with READY high at a 0.3 V rail.
     - serious
     - The same detector: its divider and the switched mirror copies hold the falling trip on
       the chain's own decay.
     - ``hiccup`` (200 mV, 5 pF, two READY cycles) at every corner: READY falls at 0.313 V
       (ss_cold), 0.369 V (tt) and 0.431 V (ff_hot) and never counts as high under 0.30 V
       (``hiccup_ready_low_rail`` = 0); the ring restarts within 0.38 to 0.75 periods of the
       fall; READY first stays high for 27 to 59 periods.
   * - L3
     - ``ring80`` at ss_cold 0 C, 30 samples: three under 60 % (55.0 %, 58.7 %, and one read as
       0 because its record held 29 edges). ff_hot 70 C: least 63.4 %. The header dropped
       6.4 % of VIN at ss_cold.
     - serious
     - Every stage device in three fingers of its old size, the main nfet at 42 against a 15 um
       pfet, and a 90/0.35 header in two fingers with its n-well on VSS (2.3 % drop at ss_cold
       0 C). ``ring80`` counts the edges after the ring starts and extends its record, at most
       four times, until it holds 36. The RAIL dip when G charges at READY is 38 to 44 mV,
       164 mV or more under the hysteresis.
     - Rows ``ring_swing_80mv_mismatch_ss_cold`` and ``ring_swing_80mv_mismatch_ff_hot`` (30
       samples each, extracted ring); ``hiccup_dip_margin`` at every corner. Figures in the
       README's table.
   * - L4
     - ``detector`` with 30 samples at tt 0 C: rising trip down to 0.442 V; at ff_hot 70 C up
       to 0.642 V. The trip moved about +2 mV/K.
     - serious
     - The sink's short-channel threshold share against the 4/0.5 references brings the drift to
       1.5 mV/K (0.478 to 0.587 V at tt from 0 to 70 C), and the corners agree within 8 mV at
       0 C. The trip's spread is still mostly temperature: a tenth reference centres it between
       30 samples at tt 0 C and the chain's top at tt 70 C, each about 6 to 9 mV inside.
     - Rows ``detector_trip_rise_mismatch_cold`` (tt 0 C) and ``detector_trip_rise_mismatch_hot``
       (ff_hot 70 C), with their hysteresis rows; figures in the README's table. At ff_hot 0 C,
       which no row asks for, one of 30 samples falls under 0.45 V (``doc/crossings.md``,
       listed).
   * - L5
     - EN low while pumping, RAIL at 0.35 V and no main converter: the stopped pump leaks RAIL
       into VDDR, G follows RAIL down, the header conducts again and the ring runs on; VIN drew
       212 nA at ff_hot.
     - moderate
     - None, as the revised plan asks (P3): EN low parks the chain while RAIL is held at 0.45 V or
       more, which the quiet rows judge; below that the chain hiccups, the README says so, and
       no attempt is spent on parking at any RAIL.
     - ``park`` (EN low through 10 kohm from a copy of RAIL once RAIL passes 0.35 V, VIN current
       50 periods later) at every corner: the stretch row ``park_current`` stays open at ff_hot
       with its figure.
   * - L6
     - At 300 mV, ss_cold, ``ready`` and ``settle`` stopped at 150 us with "Timestep too small" on
       the first pump stage's p-well diode, and ``ready``'s period probe retried the aborted run
       with ever longer windows instead of failing.
     - serious
     - Each pump stage's deep n-well sits on its input with the p-well, so that junction is never
       biased; the kit card's sidewall charge stops ngspice past about 0.27 V of forward bias.
       The probe and every main run check that the transient reached its stop time or its own
       stop condition, and end with an error otherwise.
     - Rows ``startup_300mv``, ``ready_within_300_periods_300mv``, ``pump_settle_300mv`` and
       ``detector_trip_rise_chain_300mv`` at every corner; ``tests/test_benches.py`` runs a deck
       whose transient aborts and expects the error.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run or test that covers it
   * - P1
     - A detector at the old 20 nA budget drops 0.36 V across the pump's 17.9 Mohm at ff_hot,
       and at tt its current grew far less than the pump's slope.
     - serious
     - The detector's RAIL load is at most 0.1 V f Cfly / N at each corner.
     - ``detector`` at 0.75 V: 5.8 pA (ss_cold, 0 C), 89 pA (tt, 27 C), 2.7 nA (ff_hot, 70 C),
       against 10 pA, 0.37 nA and 5.6 nA.
   * - P2
     - At 300 mV RAIL rises 15 to 25 times faster than at 200 mV, so a detector that lags by
       speed trips near 0.9 V there.
     - serious
     - A divider whose ratio holds at any slope (capacitors across its legs in the DC ratio,
       trimmed for the well junctions), and the 300 mV chain as the project's rows.
     - ``ready`` at 300 mV at every corner (L1, L6). At ff_hot the reference's bias still lags:
       0.755 V, open.
   * - P3
     - EN low cannot park the chain at any RAIL: the NAND lifts G only to RAIL, and a parked
       5 pF rail at ff_hot loses about 4 nA.
     - serious
     - EN low parks with RAIL held at 0.45 V or more; below that the current is printed and
       stated in the README.
     - ``quiet_current_disabled`` (RAIL held at 0.8 V); ``park`` at every corner.
   * - P4
     - A wider header doubles G's capacitance, so charging G at READY could cost more RAIL than
       the hysteresis and READY would chatter.
     - serious
     - The header grew to 90 um with its well on VSS, and the hysteresis is 78 to 146 mV; the
       dip is printed and judged at every corner.
     - ``hiccup_dip_margin`` (at least 20 mV): 165.5 (ff_hot), 165.9 (ss_cold), 175.4 mV (tt);
       ``hiccup_ready_hold``.
   * - P5
     - A near-zero temperature coefficient from nfet thresholds alone carries the nfet's ss-to-ff
       shift, 24 to 39 mV of corner spread against a 15 mV share.
     - serious
     - The budget as re-shared: corners 40 mV, temperature 10 mV, mismatch 90 mV, slope 20 mV.
       The present detector keeps corners within 14 mV but spends about 110 mV on temperature
       (1.5 mV/K) and, on the pump's 0.1 V/ms, 10 to 106 mV on slope, so it holds the window
       with little margin at tt 0 C (mismatch) and tt and ff_hot at 70 C (chain).
     - The detector rows above; ``doc/crossings.md`` for the corners that no row asks for.

Review of the drawn ring, the model and the datasheet
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run or test that covers it
   * - R1
     - At the top of the input range the detector tripped late: RAIL at READY was 0.753 V in the
       300 mV start-up at ff_hot, 70 C, and 0.675 to 0.738 V at four other corners and
       temperatures, and the detector alone tripped at 0.76 to 0.80 V at 25 V/ms.
     - serious
     - The mirror gate is held to RAIL by 100 fF, the hysteresis switches moved off sense to the
       mirror copies' sources, the second stage's gate on sense shrank, and the detector was drawn
       with its taps' trims set on the extraction. Four further designs are recorded (attempts 4
       to 7). On the drawn detector the fast ramps at twice each corner's own 300 mV slope trip at
       0.543 to 0.642 V, and the 300 mV chain at 0.483 to 0.619 V, except at ff_hot, 70 C (0.710 V
       at 25.6 V/ms, 0.675 V in the chain). Those rows are out of reach again, with the bound in
       the configuration: at 70 C the slow trip is already 0.59 V, and a trip without that drift
       leaves too little current there for the sense node to fall in time. *Open.*
     - ``detector_trip_rise_fast``, ``detector_trip_rise_fast_*`` (each corner at 0 and 70 C),
       ``detector_trip_rise_chain_300mv`` at 0 and 70 C, ``detector_trip_rise_fast_mismatch``.
   * - R2
     - The trip drifts 1.5 mV/K, about 105 mV over 0 to 70 C against a 10 mV share, and leaves
       the chain's 200 mV trip 5 to 8 mV under the window's top at 70 C; ten mismatch samples
       of the chain at ff_hot, 70 C reached 0.657 V, and one detector sample at ff, 0 C tripped at
       0.4375 V.
     - serious
     - Not fixed: every device pair that cancels the drift also takes the sink's temperature
       dependence, and so too little reference current for the fast ramps at 70 C (the analysis
       at ``detector_trip_rise_fast``). The chain's 200 mV trip at ff_hot, 70 C, is 0.617 V with
       the drawn detector, and 30 detector samples at ff_hot, 0 C, trip at 0.470 to 0.500 V. The
       error budget's measured shares are in the datasheet. *Open* for temperature.
     - ``detector_trip_rise_chain_mismatch`` (10 samples of the 200 mV chain, ff_hot, 70 C),
       ``detector_trip_rise_mismatch_ff_hot_0c`` (30 samples), the datasheet's error budget.
   * - R3
     - The model met its settled-rail row but reached 0.45 to 0.75 V about a third sooner than
       the transistors, and sat at -9 to -52 mV before the step.
     - serious
     - The pump in the model is a ladder of five stages whose drop-dependent resistance, inner
       capacitance and own capacitance are fitted from pump and detector runs, and its leakage
       term vanishes with VIN. Largest rise error 4.5 / 4.0 / 7.0 % on 5 pF and 1.7 / 2.6 / 3.1 %
       on 50 pF at tt / ss_cold / ff_hot; 0 V with VIN at 0.
     - ``model_rise_5pf``, ``model_rise_50pf`` at every corner; ``tests/test_model_fit.py``
       (the compiled model at zero input).
   * - R4
     - READY rose from 190 mV at ff_hot, 10 mV under the specification's 200 mV, because the pump
       gave little under 180 mV there (RAIL 0.246 V at 170 mV after 330 periods).
     - moderate
     - The cause was the clock's swing, not the switches' leakage or the rail loads. At 180 mV,
       ff_hot, CLK's low level was 32 mV (80.8 % swing), because an off buffer PMOS leaked as much
       as its NMOS passed. With ideal clocks the stop-open chain settled at 0.936 V against
       0.596 V, and without the detector and stop gate at 0.800 V. Each buffer PMOS now sits in an
       n-well on the other chain's node of the same stage, so it has forward body bias only while
       it pulls up, and every stage's NMOS is about a hundred times its PMOS in current at ff 70 C.
       READY rises from 170 mV at ff_hot, 70 C, and from 180 mV at every corner, 0 and 70 C
       (three attempts in the failures log).
     - ``startup_180mv`` at every corner, 0 and 70 C; ``ready`` prints ``clk_swing_pct``;
       ``signoff/clock_buffer.toml`` (edges at 200 mV).
   * - R5
     - The committed picture of the ring showed the first cut, and nothing compared it with the
       script.
     - moderate
     - Every drawn block's picture and well-diode cell is redrawn and compared byte for byte.
     - ``make layout-check`` in CI; ``tests/test_layout_check.py`` (stale and missing files).
   * - R6
     - The README put the low-input ring between the block diagram and the results.
     - minor
     - The README opens with the IP, its diagram and its table of results.
     - None.
   * - R7
     - ``park``'s operating point converged only by ngspice's transient fallback.
     - minor
     - ``.ic v(park)=0`` holds the latch node, which nothing holds at DC.
     - ``park`` at every corner, with no fallback note.
   * - R8
     - READY followed RAIL far above RAIL/2 below the trip: 0.98 of RAIL at 0.11 V at ff_hot,
       70 C.
     - moderate
     - READY's inverter is skewed the other way (1/0.5 nfet, 0.42/4 pfet), and x has a MIM to
       VSS so it does not ride RAIL. Largest READY/RAIL below 0.42 V of RAIL is 0.39 (ff_hot,
       70 C, 200 mV) in ``signoff sim signoff/ticstart.toml ready`` with the drawn detector.
     - ``ready_share_low_rail`` (at most 0.5) at every corner, 0 and 70 C, 200 and 300 mV;
       ``tests/test_measure.py``.
   * - R9
     - The documents claimed every process corner and RAIL above 0.75 V at READY; the chain fails
       at sf and fs, and RAIL stays near the trip.
     - minor
     - Documents corrected; the specification's corners are typical, slow and fast.
     - None.
