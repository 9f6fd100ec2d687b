Design review
=============

This table keeps every fault that the reviews of the plan found, the faults that the first
simulations found in the plan itself, and what became of each. A case marked *open* is on
``signoff/pending``. Figures are from ``signoff sim signoff/ticstart.toml BENCH`` on the
schematics, at the corner named, unless the entry says otherwise.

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
       0 C. The switching point against corner and temperature is in ``doc/device_tables.md``.
       The extracted ring is open (``sbi_ring_layout``).
   * - 2
     - A detector threshold that balances an nfet against a pfet moves with the pfet and leaves
       0.45 to 0.65 V at ss 0 C and ff 70 C.
     - serious
     - The trip is set by nfets alone, but not by their thresholds: at the pA currents that the
       rail budget allows every device is deep in subthreshold, so the thresholds of like
       devices cancel and the trip is a ratio of identical 1/7 units. It follows absolute
       temperature (0.48 V at 0 C, 0.62 V at 70 C) and the corners agree within 15 mV.
       pfets only mirror and switch.
     - ``detector`` at every corner at 0 and 70 C: 0.478 to 0.617 V, hysteresis 90 to 119 mV.
       Mismatch row at tt (30 samples).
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
     - Open: the model is not built yet (``ticstart:spec:model_agreement``). The stop-open
       chain exists and runs in ``settle`` and ``quiet``.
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
     - Open: the ring is not drawn yet (``sbi_ring_layout``).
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
     - Header pfet 50/0.35 and a 20 pF store on VDDR. The buffer draws 1.75 nA at 80 mV, tt,
       and about 0.4 pC an edge at 200 mV.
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
