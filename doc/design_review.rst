Design review
=============

The plan of RAJAH-BALUN was reviewed before any circuit existed (R1 to R12). The first circuit
was then read from its netlists, operating points and waveforms (D1 to D6), and the plan of the
corners and layout stage was read against that circuit and the sign-off command (S1, D7 to
D11). The drawn core and the model were read from their netlists, extracted loads and
results (D12 to D15). The core that the NF search left was then read with its model sweeps,
and the plan for its balance and output room against the second macro's (D23 to D31).
Findings D16 to D21 and D33 concern the second macro, RAJAH-BALUN-LF, and are listed with its
first cut, whose figures come from ``signoff run signoff/rajah_balun_lf.toml`` (its schematic view,
all five corners) and ``make lf-budgets`` (both macros on the schematic). D22 and D32 came
with the datasheet's further views. Each finding is listed with its failing case, a severity, the fix or
the reason for none, and the test or run that covers it.

Severity is *high* where a row would pass falsely or fail on silicon, *medium* where a margin or
a check would be lost, and *low* for bookkeeping. Figures marked *extracted* come from
``signoff run signoff/rajah_balun.toml`` (Magic's extraction of the drawn core, all five
corners); *schematic* from ``signoff run config/schematic.toml --only spec`` (the xschem leaves
with the core's estimated wire loads). The ``make`` targets named below are schematic-view
records written to ``doc/``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - The sp ports stamp 50 ohm at the operating point too, so OUTP and OUTN sat near 0.2 V
       and K was taken on a dead amplifier.
     - high
     - Each sp port sits behind a 1 uF DC block, and the deck prints ``vout_dc``.
     - ``sp`` against ``ac`` ``vout_dc``: +0.8 to +1.3 mV at the five corners (extracted),
       limit 10 mV.
     - met
   * - R2
     - The choke's DC drop lifts IN, which the mirror does not see, so I_CG falls against I_CS.
     - medium
     - The choke is 470 nH with 2 ohm DCR and 8.86 kohm across it. A CG bias tap carrying the
       drop was not built, because its replica would sit on IN and add its current and noise
       there (design note 15).
     - ``ac`` prints the imbalance at DCR 0.5, 2 and 4 ohm, and the datasheet lists it at
       every corner. Worst 0.358 dB (0.5 ohm at ss_hot_rlow) and 0.305 dB (4 ohm at
       ss_cold), extracted.
     - no fix, with reason (D15)
   * - R3
     - The balance condition left out the coupling divider alpha, so OUTN would sit 0.7 to
       1.6 dB low.
     - high
     - alpha gm_CS / 2 = (gm + gmb)_CG, C_c of 17 pF (two MIM units).
     - ``ac`` prints ``alpha``: 0.941 to 0.953 (extracted). Row ``imbalance``: 0.249 dB at
       worst (ss_hot_rlow, extracted).
     - met
   * - R4
     - M_B's drain on VDD against M_L's on R_L split the current and signal unevenly.
     - high
     - BLD returns through a third equal R_L.
     - ``tran`` and ``ac`` print ``bld_outn_mv``: under 1 uV at every corner; -20.1 to
       +14.8 mV (sigma 9.4 mV) over the 30 mismatch samples at tt (extracted).
     - met
   * - R5
     - The corners had res_high_po's temperature coefficient backwards.
     - high
     - ss_hot takes res and cap high, ss_hot_rlow low (locked corners).
     - ``make crossings`` (``doc/crossings.md``): ac, noise and tran at ff, 1.89 V, -40 C,
       res and cap low meet every row (gain 23.7 dB, tran gain 23.9 dB, extracted).
     - met
   * - R6
     - R_BS's noise on GCS is not cancelled and is largest at 0.1 GHz.
     - medium
     - R_BS (C_c + C_in,CS)^2 of about 1.4e-17 ohm F^2, above the 1e-18 bound.
     - ``noise`` prints NF at 0.1, 1 and 1.2 GHz. At tt 3.72 / 3.91 / 4.02 dB (extracted).
     - met
   * - R7
     - The NF budget left out the CS's divider, the load term at res low and the CG noise left
       by the input capacitance.
     - medium
     - The budget is taken term by term at the worst corner.
     - ``noise`` prints the ten largest contributors at 1 GHz. At ss_hot_rlow (schematic):
       source 38.2 %, M_CS 34.4 %, M_L 8.9 %, M_B 3.2 %, each R_L segment 2.6 to 2.8 %.
     - recorded
   * - R8
     - The two-tone bench could not resolve its own products (too few harmonics, 10 ps steps).
     - high
     - DFT on the 100 MHz grid with a Hann window over two whole periods, 0.5 ps steps,
       reltol 1e-5, and the slope gate (D3).
     - ``twotone`` prints ``im3_slope`` (2.967 to 2.985) and ``floor_margin_db`` (29.9 dB at
       least), extracted.
     - met
   * - R9
     - The stretch power had no margin.
     - low
     - Both input devices at a gm/Id of 11 or more. The mirror draws about 1.1 mA, over the
       plan's 0.2 mA, so that its replicas match (design notes 23, 26 and 28).
     - Rows ``power`` and ``power_stretch``: 11.79 mW at tt (extracted).
     - met
   * - R10
     - The outputs would be drawn differently, and 22 fF of difference gives 2.2 degrees.
     - high
     - M_CGC, M_L and M_B are identical cells, OUTP and OUTN are mirror-image lanes with equal
       neighbours, and C_c's bottom plate is on IN.
     - ``ac`` prints ``c_outp_outn_ff``: -0.56 to +1.55 fF (extracted), limit 5 fF.
     - met
   * - R11
     - ``rb_wires`` could not load X and DCG, which were inside their leaves.
     - low
     - X and DCG are ports of rb_cs and rb_cg.
     - The core's netlist.
     - handled
   * - R12
     - Power would have counted IREF twice.
     - low
     - The rig's reference source draws its ideal 100 uA from a copy of VDD.
     - The known-answer tran cases hold power to 1e-3 mW.
     - handled
   * - S1
     - Once the core is drawn, benches that include the hand-written core would never see a
       drawn asymmetry (80 fF more on OUTN gave 9.5 degrees against 1.2).
     - high
     - ``signoff/rajah_balun.toml`` lists the core with its layout, so signoff replaces each
       deck's own copy with the extraction.
     - Every bench at tt on the extraction, then ``signoff run signoff/rajah_balun.toml``.
     - met
   * - D1
     - NF missed at every hot corner (5.51 dB at ss_hot_rlow on the first circuit).
     - high
     - Three recorded attempts (design note 12), then the bounded search of D14 (design note
       26): low-Vt input devices and cascodes.
     - Row ``nf``: 4.750 dB at ss_hot_rlow and 4.461 dB at ss_hot (extracted, 1.2 GHz);
       4.523 dB on the schematic.
     - met
   * - D2
     - V(IREF) sat above VDD at the slow corners, and the mirror's cascode was in triode.
     - high
     - Wide-swing mirror with its own VBC and VBR legs and a start-up device. The rig feeds
       IREF from a pfet mirror off VDD.
     - ``ac`` prints ``viref_margin_v``: 0.83 V at worst (ss_cold). Rows ``bias_startup``
       (7.91 us at worst, ss_cold) and ``bias_step_overshoot`` (13.5 % at ff_cold), extracted.
       ``make headroom``.
     - met
   * - D3
     - IIP3 was taken above the cubic region (slope 3.29 at ss_hot_rlow).
     - medium
     - Levels of -40 and -46 dBm with a floor level 10 dB lower, and ``iip3_dbm`` withheld
       unless the slopes and the floor hold.
     - ``twotone`` at every corner, and ``make iip3-sweep`` (``doc/iip3-sweep.md``).
     - met
   * - D4
     - Device probes stop a deck on the extraction, where devices are renumbered.
     - high
     - Row decks probe nets only, and the inner nets they read are labelled in the layout.
       The Vds - Vdsat check moved to ``make headroom``.
     - Every bench at tt on the extraction; ``make headroom`` (``doc/headroom.md``).
     - met
   * - D5
     - The LVS schematic would hold ``rb_wires``' ideal capacitors.
     - medium
     - ``make lvs-schematic`` writes the core without ``rb_wires``.
     - ``signoff run signoff/rajah_balun_core.toml``: lvs matches.
     - met
   * - D6
     - V(OUTP) - V(OUTN) was 145 to 167 mV, because M_L and M_B carried more than the CG.
     - medium
     - I_CS/2 = I_CG, with the CS at its own density from the VBS leg (design note 11).
     - ``ac`` prints ``vout_diff_mv``: -11.4 to -0.4 mV (extracted), limit 30 mV. Sigma
       22.6 mV over the 30 mismatch samples at tt.
     - met at the corners
   * - D7
     - The planted faults would stop reaching what is simulated once the core is drawn.
     - high
     - ``bleed_double`` widens M_B in the schematic and the layout script, with
       ``build = "make netlist layout"``. ``bleed_to_outn`` is a layout patch with
       ``build = "make layout"``.
     - Both faults caught: imbalance 2.32 dB at ss_hot_rlow, and lvs.
     - met
   * - D8
     - The model bench cannot simulate one block alone on a flat extraction.
     - medium
     - The configuration lists the five leaves with their schematics beside the drawn core.
       The ``model`` bench simulates each leaf alone at the extracted core's operating point,
       adds the extraction's wiring capacitance and the junction capacitance that its devices
       carry beyond the leaves' (design note 24), and compares the model with ``.noise`` on
       the extraction, Rs's own noise removed. The datasheet takes each figure's tag from its
       configuration.
     - Row ``model_nf``: 0.042 to 0.094 dB over the five corners (extracted), limit 0.5 dB.
     - met
   * - D9
     - A fault's command has no operating point to read.
     - medium
     - The project's own row ``model_imbalance`` (the model's imbalance at tt, at most the
       specification's 1.0 dB) and the fault ``cs_one_unit``, a patch of the schematic and the
       layout script with ``build = "make netlist layout"``, so signoff reruns the model bench
       on the patched copy.
     - ``cs_one_unit`` caught: model imbalance 10.78 dB at tt (0.151 dB without the fault).
     - met
   * - D10
     - The new reference source would break the known-answer tran cases.
     - medium
     - The reference is a rig subcircuit, ``rb_iref``, which the test configurations replace
       by an ideal 100 uA.
     - ``tests/test_benches.py``, run by ``make test``.
     - met
   * - D11
     - Schematic figures would lose their wire loads once the core is listed with its layout.
     - medium
     - ``config/schematic.toml`` lists the five leaves with ``rb_wires`` in the core.
     - ``signoff run config/schematic.toml --only spec``, the README's schematic column.
     - met
   * - D12
     - The rig hung a third mixer input on the core's inner node BLD, which the integrated
       macro does not have (its pins are IN, OUTP, OUTN, IREF, VDD and VSS).
     - low
     - The rig loads the pins only, and every figure was taken again without it.
     - Every row on the extraction (``signoff run signoff/rajah_balun.toml``). ``ac`` prints
       ``c_bld_ff`` of 38 to 44 fF, the macro's own (178 fF with the dummy load before).
     - met
   * - D13
     - NF's rise toward 1.2 GHz was thought to be the layout's wiring, which the schematic's
       estimates would then miss.
     - medium
     - None in the layout. The extraction's loads (wiring, two couplings and the drawn
       devices' extra junction on IN, X and DCG) are an ``rb_wires`` of their own in the
       search, and its finalists are ranked on them.
     - ``make nf-search`` (``doc/nf-search.md``): the start point reads 5.549 dB at
       ss_hot_rlow on those loads against 5.373 dB on the estimates and 5.603 dB extracted,
       the drawn point 4.714 dB against 4.521 and 4.750 dB (design note 26).
     - recorded
   * - D14
     - The NF row stood as out of reach without a bound: each edge of the band depends on the
       sizes.
     - high
     - A bounded search over M_CS's fingers, L and flavour, the cascodes' W, L and flavour,
       M_CG's flavour, the input current and its trim, R_L, C_c and C_D, with its best point
       drawn (design note 26). The balance work of D24 and D25 later spent some of its
       margin (design notes 28 and 30).
     - ``make nf-search``, then ``signoff run signoff/rajah_balun.toml`` (SIGNOFF PASS, row
       ``nf`` 4.750 dB at worst on the searched point, 4.920 dB now), ``make crossings``
       (every row met at the seven crossings) and ``signoff run
       signoff/rajah_balun_core.toml`` (DRC and LVS clean).
     - met
   * - D15
     - A plan trigger (R2's 0.1 dB of DCR spread) stood in the pending list, which is for
       unmet figures and parts not built.
     - low
     - The finding stays here with its reason (R2, design note 15), and the datasheet gives
       the imbalance at DCR 0.5, 2 and 4 ohm at every corner.
     - ``ac`` ``imbalance_dcr0p5_db`` and ``imbalance_dcr4_db`` at every corner (extracted),
       in ``doc/datasheet.md``.
     - met
   * - D16
     - The boosted CG's cascode, kept identical to the split cascodes at a quarter of the
       current, puts DCG's pole at 2-3 GHz and 12-23 deg of phase error at 1.2 GHz.
     - high
     - M_CGC is short (L 0.15, four 4 um fingers) with no C_D, and the off device M_DUM
       returns its missing drain capacitance to OUTP. OUTP still lags, two thirds of the CG
       current carrying X's and beta's lag; R_G cut to 20 ohm halved it (design note 34).
     - Row ``phase_error``: at most 2.45 deg (ss_hot_rlow); ac ``c_outp_outn_ff`` -4.76 to
       +3.04 fF over the corners (schematic). ``make lf-budgets``: 1.26 deg at 1.2 GHz at tt
       against the base's 0.70.
     - row met; budget open
   * - D17
     - The boosted balance rests on gm_CG/g_L', which drifts over the corners with nothing
       between M_CG and M_L.
     - high
     - The LF's own VBN replica (D30) and a balance centred over the corners. The drift is
       g_L''s: M_L's gds against R_L at ss_hot (design note 33).
     - Row ``imbalance``: 0.14 to 0.42 dB over the corners; ``imbalance_mismatch`` 0.76 dB
       at worst of 30 (schematic). ``make headroom``: gm_CG/g_L' 0.745 to 0.825 in
       ``doc/headroom-lf.md``. Spread 0.275 dB against the base's 0.206 (``make lf-budgets``).
     - row met; budget open
   * - D18
     - At k = 1/2 the boost leaves NF at low frequency unchanged, so the LF inherits the
       base's NF at the hot corners.
     - high
     - NF is held at every corner (D23) and compared with the base on the same view.
     - Row ``nf``: 4.80 dB at worst (ss_hot_rlow, schematic). At 1.2 GHz under the base's at
       tt and both cold corners, and 0.04 and 0.08 dB over it at ss_hot and ss_hot_rlow,
       about 0.07 dB of each M_A's (``make lf-budgets``).
     - row met; budget open
   * - D19
     - A fixed-bias post-distortion device cannot give +3 dB of IIP3 at every corner.
     - medium
     - M_A at X (``rb_pd``) with a fixed-current leg, whose a3 grows cold as the CS stack's
       IM3 does, and IIP3 swept against its bias. The sweep shows that the LF's IM3 is the
       boosted CG's own at IN, 18 dB above the base's, which M_A at X barely reaches
       (design note 36).
     - ``make pd-sweep`` at tt, ss_hot and ss_cold: -0.2 to +0.3 dB over 11 to 149 uA.
       Row ``iip3``: -3.03 to -5.13 dBm (schematic), the budget against the base open.
     - row met; budget open
   * - D20
     - The plan's power budget counted the mirror in the CG's saving.
     - medium
     - The budget became a difference (D23, D28); the ac bench prints A and beta.
     - Row ``power``: 8.93 mW at tt (LF, schematic) against 11.80 mW for the base, a saving
       of 2.87 mW (``make lf-budgets``). ac ``a_x`` 2.20-2.40 and ``beta`` 0.85-0.88.
     - met
   * - D21
     - No phase margin can be read from a loop whose gain never crosses unity.
     - medium
     - The ``loop`` bench prints the modulus margin, the least |1 + T| over 10 MHz-10 GHz,
       from Middlebrook's double injection across R_G, with the 50 ohm source and with the
       pin open.
     - Row ``loop_margin``: 0.911 at worst (ss_hot, open pin, schematic). The planted
       fault ``feedback_from_outn`` is caught by the imbalance row at 6.3-10.3 dB.
       ``tests/test_loop.py`` on ideal loops.
     - met
   * - D22
     - P1dB referred to the pin sees the CG device's own compression: its input conductance
       falls as it compresses, so V(IN) rises against EMF/2 and a pin-referred gain reads
       1.1 to 1.3 dB lower P1dB than the source sees (the deck's echoed pin gains at tt,
       ss_cold and ff_cold, extracted).
     - medium
     - The ``p1db`` bench refers the gain to the available source power, V(SRC)/2, and
       echoes the pin-referred gain beside it.
     - ``tests/test_p1db.py``: a core whose input conductance rises with level gives
       -8.83 dBm from the source against -5.03 dBm from the pin, and the deck matches the
       former. Row ``p1db`` at every corner (extracted).
     - met
   * - D23
     - The second macro's power and NF budgets were set on the standard-Vt base, whose power
       was 8.79 mW; the searched base draws 10.79 mW and meets NF at every corner.
     - medium
     - The second macro's budget is the base's tran power at tt in the same run less the CG's
       saving of 2.1 mW, and its NF is held at every corner like the base's.
     - ``make lf-budgets``: 8.93 mW at tt for the LF against 11.80 mW for the base (both
       schematic), NF at most 5.0 dB at every corner; NF at 1.2 GHz is open at the
       two hot corners (D18).
     - met; NF budget open
   * - D24
     - The balance drifted with temperature and process: 0.46 dB at both cold corners
       (extracted), 0.94 dB at ff, 1.71 V, 85 C (schematic), and the model's mean + 3 sigma
       1.28-1.29 dB at the cold corners.
     - medium
     - M_CG at L 0.15 against M_CS at L 0.16, so their drain-conductance losses track; the
       replicas at 16 fingers each (design note 28).
     - Row ``imbalance``: 0.249 dB at worst (ss_hot_rlow, extracted), at most 0.3 at each
       corner. ``make crossings``: 0.237 dB at worst (extracted). The model's sweep: mean +
       3 sigma 0.68-0.80 dB (``doc/datasheet.md``).
     - met
   * - D25
     - IIP3 at ss_hot (-3.98 dBm, extracted) was set by the output stack, the cascodes 99 mV
       from triode.
     - medium
     - R_L 12 % shorter and the cascodes at L 0.25; X lowered instead lost IIP3 at
       ss_hot_rlow (design note 30).
     - Row ``iip3``: +2.21 dBm at ss_hot, +1.52 dBm at worst (ss_cold, extracted).
       ``make iip3-sweep`` at tt, ss_hot and ss_hot_rlow on the extraction. In the LF, ``make
       pd-sweep`` names the output that limits at ss_hot (D19).
     - met
   * - D26
     - The datasheet gave the mismatch tail at tt only, and nowhere the share of samples over
       1 dB.
     - low
     - The model's sweep (10,000 samples, seed 7) at every corner, with mean, sigma, mean +
       3 sigma, the largest and the count over 1.0 dB, beside the SPICE samples.
     - ``make datasheet`` and ``make mismatch-corners`` (30 samples at tt, ss_hot_rlow,
       ss_cold and ff_cold, at most 0.612 dB, extracted).
     - met
   * - D27
     - Grown replicas alone could not bring mean + 3 sigma to 1.0 dB within 12 mW.
     - high
     - The nominal first (D24), then the replicas: M_S 2.1 and M_G 1.8 times their area, for
       0.85 mW.
     - The model's sweep at each corner, 0.80 dB at worst (ss_hot_rlow); power 11.79 mW at tt
       (extracted).
     - met
   * - D28
     - A power ratio for the second macro breaks once the base's replicas grow.
     - medium
     - The second macro's budget is a difference, the base's tran power at tt in the same run
       less 2.1 mW.
     - ``make lf-budgets``: 8.93 mW against 11.80 - 2.1 = 9.70 mW (schematic).
     - met
   * - D29
     - Neither one L nor a temperature trim alone reaches 0.3 dB at the corners and 0.5 dB at
       the crossings, and one L broke VBN's step answer (37 %).
     - medium
     - One L gave a spread of 0.94 dB and the trim 0.83 dB (design note 28); M_CS one step
       longer than M_CG reaches both targets without a trim. The VBR leg has its own resistor
       and 100 uA, so NG no longer lags VBN (design note 29).
     - Row ``bias_step_overshoot``: 13.5 % at ff_cold, under 0.01 % elsewhere; row
       ``bias_startup``: 7.9 us at worst (extracted).
     - met
   * - D30
     - The base's bias fix does not carry to the second macro, whose balance follows
       gm_CG/g_L with the cascodes.
     - medium
     - The second macro takes its own VBN from a replica of its CG stack, five M_CG fingers
       under a cascode. That cascode is gated from VBR, since a copy of M_CGC on VBC let VBN
       overshoot 60 % (design note 35).
     - Rows ``bias_startup`` (7.3 us at worst) and ``bias_step_overshoot`` (9.3 % at
       ff_cold) on the LF at every corner (schematic).
     - met
   * - D31
     - The crossings were judged on the schematic and the corners on the extraction, which
       differ by up to 0.17 dB in imbalance.
     - medium
     - ``make crossings`` runs ``config/crossings.toml``, which holds the drawn core with its
       layout.
     - ``doc/crossings.md`` on the extraction: every row met at the six crossings, imbalance
       0.237 dB at worst.
     - met
   * - D32
     - The views' plan took a balun's IIP2 to follow its balance. The noise cancelling
       removes M_CG's second-order current from OUTP - OUTN, but M_CS's own reaches OUTN
       with nothing on OUTP to answer it, so IIP2 is +3.40 dBm at tt and mismatch moves it by
       well under 1 dB.
     - medium
     - No fix in this macro (design note 32). A second-order term of the opposite sign in
       the CS path, for example a complementary CS stage, was not tried. The stretch row
       ``iip2_stretch`` prints the figure against the customary +20 dBm and gates nothing.
     - Row ``iip2_stretch`` at tt (extracted); ``make iip2-mismatch``: 2.70 to 4.06 dBm over
       30 samples (extracted).
     - open
   * - D33
     - The LF's balance is taken with the rig's DC-coupled mixer, whose switches load OUTP
       less and offset part of the LF's imbalance and phase error.
     - medium
     - README and pending name the coupling.
     - No AC-coupled run.
     - open
