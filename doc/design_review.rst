Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and the kit's model cards. Each finding below is a case that the
plan, as first written, would have failed. The fixes are folded into the
circuits listed in the README. A second reading of the plan added S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (1.62 V, -40 C) an equal-density clamp puts va near 1 V,
       above the range of a PMOS-input comparator, so the va crossing is
       decided 10 to 30% of a half period late. At ff_hot vb falls to about
       0.25 V, the floor of PMOS stages with NMOS mirror loads.
     - blocks the design
     - Ratioed clamp pair (R2) to lower va. Comparator with an nfet_01v8_lvt
       pair beside the pfet_01v8_lvt pair. ota_buffer_n with pfet_01v8_lvt
       loads, ota_buffer_p with an uncascoded tail and low-threshold loads,
       uncascoded long-L sink in the integrator, each clamp n-well on its own
       source.
     - conversion bench prints va, vb and the stage margins at every corner;
       comparator_delay row. The crossing runs are pending.
   * - R2
     - With an equal-density pair V_A - V_B rises 0.3 to 0.4 mV/K and moves
       0.07 to 0.09 V between process corners, so resolution at ss misses
       0.25 C per LSB when the window is set at typical.
     - misses resolution
     - pfet_01v8 clamp device 10 to 20 times the lvt's W/L. Window written from
       c0 and c1 fitted at every corner, and C_OSC set in whole units to its
       middle.
     - bias bench swept over temperature at tt, ss and ff
       (doc/notes/code-window.md); resolution and count_cold rows on the
       model at every corner.
   * - R3
     - A weak-inversion first stage saturates between crossings and restarts
       on the 0.08 mV/ns ramp about 140 ns late, 3.8% of a half period, and its
       supply dependence alone uses the whole supply budget.
     - misses comparator_delay
     - Low-gain preamplifier with diode loads ahead of the gain stage, 3 to 4 uA
       for the comparator, sized on a ramp bench at both crossings.
     - comparator_ramp bench; comparator_delay row (met, 0.99% at
       ss_cold) and supply_sensitivity row (pending).
   * - R4
     - A code register of standard-cell flops alone leaks about 57 nA at
       ff_hot, and the whole logic several hundred nA, while the planned
       power-down bench held only the analog.
     - blocks the design
     - Logic on vdd_sw behind a pfet_01v8_hvt header. Only the wake latch and
       the 13 code bits stay on VDD, as low-leakage transistor latches, with
       isolation gates on VDD. The power-down bench holds every transistor
       block after a conversion.
     - power_down_current row: 1.8 nA at ff_hot, 85 C on the schematic
       (doc/notes/lvt-leakage-asleep.md).
   * - R5
     - With C_F = 2 C_REF the node X steps by a third at each phi1 and single
       periods scatter by 0.3 to 0.4%, so the 0.1% settling criterion is met
       only by chance.
     - misses wake_up
     - C_F = 4 C_REF, about 1.2 pF on vbp and vbn, settling judged on single
       periods against the mean of the NP counted periods.
     - wake_up row (settle_us of the conversion bench), met at 13.4 to
       19.4 us on the extracted core (doc/notes/wake-up-settling.md).
   * - R6
     - The beta-multiplier pair's offset adds a temperature-independent part
       to the current that two-point trim cannot remove, about 0.26 C per mV
       at -40 C.
     - degrades margin
     - N0 of 50 um2, N1 as eight such units, N1 cascoded to match N0's V_DS.
       The model must carry the offset term.
     - inaccuracy_two_point row with five samples at each corner; the model
       carries the offset inside its delay and current terms.
   * - R7
     - A code register that loads only at the end of a conversion is unknown
       after reset; a held sample level wakes the sensor again; a dead
       oscillator stores code 0, a plausible temperature.
     - misses logic_reset and logic_bench
     - Reset sets the register to 4095 with overflow. The wake latch takes the
       rising edge of sample. The watchdog stores 4095 with overflow.
     - tests/rtl testbench in make test (reset values, dead oscillator); the
       conversion bench holds sample high past idle; logic_bench and
       logic_reset rows.
   * - R8
     - A planted fault aimed at the sampled inaccuracy row would add about 60
       CPU minutes to CI.
     - minor
     - The model fault aims at count_cold, the others at short benches.
     - CI wall time printed by .ci/run.
   * - S1
     - The counter saturates at 4095, so a count_cold figure taken from the
       stored code can never exceed the row's limit, and a watchdog timeout
       also reads 4095.
     - row cannot fail
     - The model bench must print NP x period x 32 MHz before saturation and
       fail whenever the logic reports overflow at -40 C.
     - count_cold row, printed by the model bench before saturation, and the
       project's overflow_cold row.
   * - S2
     - The watchdog ran 4096 cycles from MEASURE entry, but counting starts at
       the first ctrl falling edge, up to a period later, so valid counts above
       about 3640 could be cut off and stored as 4095 with overflow.
     - corrupts valid codes
     - Watchdog of 5120 cycles, 4095 counts plus one full period.
     - tests/rtl testbench case with a count near 4095 and the latest first
       edge.
   * - D1
     - tt, trim at 0 and 70 C: the transfer reads +1.6 C at -40 C, and with
       mismatch two of five samples miss 2.0 C at -40 C.
     - misses inaccuracy_two_point
     - Clamp pair resized (pfet_01v8 W/L 5.1/0.35 against a 4/4
       pfet_01v8_lvt) so that the curvature of V_A - V_B cancels that of
       V_X. The clamp sweep with the real core and buffers leaves at most
       0.28, 0.34 and 0.20 C at tt, ss_cold and ff_hot, without the
       comparator (doc/notes/transfer-curvature.md).
     - ``make transfer`` (hp_analog alone, -40 to 85 C in 5 C steps, residual
       split into core, buffers, comparator and the rest): at most +0.47,
       +0.57 and +0.44 C at tt, ss_cold and ff_hot on the schematic
       (doc/notes/transfer-record.md). ``make mismatch`` for the samples.
   * - D2
     - A mismatch sample at 0 C chattered at the bottom crossing, a 3 ns pulse
       then 10 ns back, before the final edge.
     - could add an edge
     - hp_logic takes a new ctrl level only after three equal samples, so no
       pulse under two sample cycles can count. A hold of chg in the
       comparator was tried and not kept, because it leaked 20.8 nA asleep at
       ff_hot. Drawn, the comparator's slow chg edge left the reference mux
       half on and chg turned back at every top crossing. y now drives chg
       through two inverters, chg switches in 0.7 ns, and the extracted
       conversions show no chg pulse under 100 ns
       (doc/notes/comparator-rework.md).
     - tests/rtl testbench runts of 3 to 62 ns mid-phase and beside the
       edges, which the old edge detector fails; runts counted by the
       transfer bench; clean_edges row of signoff/osc_core.toml on the
       extracted core.
   * - D3
     - Periods lock to 14 and 13 f_REF cycles at tt, 10 C and ff_hot, 85 C.
     - misses wake_up
     - Most of the lock was numerical (4 ns step, default reltol). The real
       part came from the V_X sawtooth on the core's vbp and vbn, so the
       copies now see a low-pass from the core's own mirror gate and a
       separate vbn diode (doc/notes/fref-pull.md). Drawn, the array's
       c_osc tracks coupled 8 fF to c_ref and to c_f, which put an f_REF
       staircase on vtri and scattered single periods by 0.25%; vss shields
       now separate them (doc/notes/osc-core-layout.md). The copies' filter
       then held the extracted wake-up at 25.4 us at ff_hot; with its
       devices at half the length it reads 13.4, 13.8 and 19.4 us at tt,
       ss_cold and ff_hot (doc/notes/wake-up-settling.md).
     - wake_up row (met). The pull bench in 1 C steps through 6.5 us at tt
       and ff_hot, extracted: the mean bends by up to 0.025 and 0.039% from a
       smooth fit and single periods scatter by 0.04 to 0.13%, against the
       0.02 and 0.03% aimed for. Not met; a second filter pole is not drawn
       yet.
   * - D4
     - The supply fixes were measured at tt only; the row read 1.1 to 1.5%.
     - misses supply_sensitivity
     - c_ref-side dummy on XS1 (L = 0.43 um) and sink copies from a cascoded
       unit copy; I_PTAT moves under 0.035% over 1.62 to 1.98 V at every
       corner (doc/notes/supply-sensitivity.md). The supply bench reads 0.42%
       at tt. ota_buffer_n's xin_p drain now sits under an lvt cascode with
       its gate on vbnc, so it no longer follows vdd; the supply bench reads
       0.093, 0.162 and 0.085% at tt, ss_cold and ff_hot on the schematic.
       Cascoding both halves of the pair had made the oscillator chatter and
       was dropped (doc/notes/buffer-supply.md).
     - supply_sensitivity row on the drawn cells: 0.22 to 0.56% extracted,
       pending. The drawn core first read 1.4%, from c_ref running beside
       phi1 and phi2_b at the osc_core level; that run is now apart
       (doc/notes/supply-sensitivity.md).
   * - D5
     - At ss, 1.62 V, 85 C 1% of a half period is 15.6 ns against about 40 ns
       of comparator delay; random offset about 11 mV.
     - misses comparator_delay at a crossing
     - Not fixed. The attempt with the corner-following ramp bench measured
       1.51% there and 14 to 15 mV offset sigma, with drift of 1.2 and 2.2 mV
       sigma from -40 to 85 C. Drawn in two strips with an output buffer,
       the extracted comparator reads 1.32 to 1.51% at the three corners,
       because its fold and gain nodes run on about 1 uA against 8 to 17 fF
       of wiring (doc/notes/comparator-rework.md).
     - comparator_delay row (pending); transfer bench at the crossings,
       1.17% at ss, 1.62 V, 85 C on the schematic
       (doc/notes/crossings.md).
   * - D6
     - stability.sp fed 64 nA at 300 K at every corner and chose va and vb by
       supply.
     - weakens the stability evidence
     - The bench runs the real core first, copies its unit current into the
       stand-ins and takes va and vb from a real clamp_ref, then runs .ac. It
       also prints each buffer's settling after a mux edge.
     - stability row at every corner.
   * - D7
     - vdd_sw carries only the 19 output drivers, so the header's drain does
       not see the logic's own leakage.
     - weakens the power-down evidence
     - ``make logic-netlist`` writes hp_logic as kit cells. Placed on vdd_sw
       in a copy of the power-down bench at tt, 85 C, it read 591 nA with
       vdd_sw held near 0.86 V after the header turned off, and each run took
       about 50 minutes of one thread, beyond signoff's 30 minutes. Asleep
       from reset the same load read 1.02 nA with the netlist's clock held
       low and 0.61 nA with clk_s running, so the clock does not pump
       vdd_sw. The CI bench keeps its output drivers only
       (doc/notes/powerdown-logic-load.md), and signoff/pending holds the
       part as powerdown_logic_load.
     - Open. power_down_current is met without the logic load only with the
       clocks running after idle; the path is chg into the integrator's gates
       on VDD.
   * - D8
     - SETTLE is fixed at 800 cycles (25 us), and the active current had 12%
       margin before the supply fixes added a unit copy.
     - misses energy_per_conversion (stretch)
     - The drawn core first read 10.37 uA. The noc's dead-time stages lost
       their gate loads and two tail units left each buffer, so it now reads
       9.57 uA at tt (doc/notes/active-current.md). SETTLE stays at 800
       cycles. The worst wake-up is 19.4 us at ff_hot, so SETTLE could end
       about 3 us sooner, which saves under 4% of the energy of an 80 us
       conversion against the 2.4x that the stretch row needs.
     - active_current row; energy_per_conversion (stretch, missed).

Reviews of releases 0.2 and 0.3
-------------------------------

The plan for releases 0.2 and 0.3 was read again before the model was
written (E1 to E5), release 0.2 was read as built and run in a clean clone
(F1 to F7), and the plan for release 0.3 was read against the sign-off
manual (G1 to G5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A model that counts each comparator delay once reads the period 0.72%
       short at tt, 27 C, because the return ramp must also undo the
       overshoot.
     - blocks model_agreement
     - hp_analog_model weights each delay by the ratio of the currents, and
       takes the charge that each chg edge puts on vtri (q_top, q_bottom) as
       a term of its own. The equation gives back the block deck's own
       period within 0.04% at every temperature and sample read
       (doc/notes/model-decks.md).
     - model_agreement and the project's three agreement rows:
       at most 0.13% over the nine runs of 2026-12-24 (0.03 to 0.13%, agreement bench with signoff sim, one corner at a time), extracted osc_core cells.
   * - E2
     - No block run measured the capacitance on vtri, and each fF there moves
       the period by 0.12%.
     - blocks model_agreement
     - The block deck runs hp_analog in a closed loop with an ammeter between
       the integrator and vtri, and takes C_eff from the charge and the
       travel inside each ramp (997 fF at tt, 27 C, against 800 fF of
       C_OSC units). Holding chg each way, as first planned, read the period
       1.7% long, since it leaves out the bias kick at each chg edge
       (doc/notes/model-decks.md).
     - model_agreement rows.
   * - E3
     - osc_core drawn as one leaf would hide the four blocks the model is
       fitted from.
     - blocks release 0.3
     - ptat_core, cap_array, integrator and comparator are drawn as cells of
       their own and simulated from their extraction in every model and
       agreement deck.
     - model and agreement benches; signoff/osc_core.toml.
   * - E4
     - count_cold could not exceed 4095, because the counter saturates, and
       a bench that exits non-zero there is a failed run, not a catch.
     - blocks its planted fault
     - The model bench prints count_cold = NP x period x 32 MHz at -40 C
       before saturation and overflow_cold from the logic, and exits
       non-zero only when a simulation or a fit fails.
     - count_cold row, the project's overflow_cold row, and the planted
       count_cold fault (doc/notes/count-cold-fault.md).
   * - E5
     - One agreement temperature a corner, and block decks that draw
       mismatch in their own order, so that sample k of the model is
       another chip.
     - weakens the main row's evidence
     - Agreement at -40, 27 and 85 C at every corner. Every block deck is
       hp_analog itself, so one sample is one chip with the comparator
       deciding both crossings.
     - model_agreement rows; the ten-sample comparison of the -40 C residual
       (doc/notes/model-mismatch.md).
   * - F1
     - supply.sp printed half of the period change over the supply range,
       from two single periods.
     - eases a binding row
     - The bench prints (largest − smallest)/period at 1.8 V over 1.62, 1.8
       and 1.98 V, each period the mean of the eight that a conversion counts
       from the same settled edge.
     - supply_sensitivity row: 0.66, 0.44 and 0.53% at tt, ss_cold and ff_hot on the extracted core at a 4 ns step with reltol 1e-4 (doc/notes/numerics-floor.md), pending.
   * - F2
     - The extracted supply change sits in the current, not in the levels.
     - misses supply_sensitivity
     - The split over the supply range is recorded on the extracted core
       (doc/notes/supply-split.md). The fix is left for the comparator and
       supply work that follows this release.
     - supply_sensitivity row (pending).
   * - F3
     - The comparator draws 7.0 uA, its extracted delay is 1.32 to 1.51% of
       a half period and its offset 14 to 15 mV sigma.
     - holds three rows back
     - Not taken up in this release. The model now carries the offset inside
       each delay term, so its effect on the trim is measured
       (doc/notes/model-mismatch.md).
     - comparator_delay (pending), inaccuracy_one_point (stretch).
   * - F4
     - Single periods still scatter by 0.09 to 0.44% over a run.
     - D3 not closed
     - Not fixed. The agreement bench prints the transistors' scatter of
       single periods beside the counted mean, and the model is compared on
       the counted mean of eight periods.
     - model_agreement rows; scatter_transistors_pct.
   * - F5
     - The stability bench's real-core transient took about 7 minutes at
       ss_cold, the longest single run of CI, before the model came on top.
     - CI time
     - The real-core transient stops at 30 us with a 10 ns step, and the stand-ins are unbiased while it runs. At ss_cold the run took 109 s against 1265 s, with the phase margin unchanged to 0.001 degree.
     - Open. The wall time that ``.ci/run`` prints: 2547 s in the clean-clone run of commit debe8e0, against 3682 s before and 1800 s aimed for (doc/notes/ci-wall-time.md).
   * - F6
     - The README's operating point was from release 0.1.
     - stale figures
     - The datasheet carries the operating point from the runs of this
       release, each figure naming its run, and the README points to it.
     - doc/datasheet.md.
   * - F7
     - ``make conversion`` ended in an error because signoff sim exits
       non-zero when a row misses, although the conversion ran.
     - the README's first command fails
     - The target fails only when no code was printed, and lists the rows
       that missed as information.
     - The README's two commands run in a clean clone.
   * - G1
     - Eighteen model runs, nine agreement transients, the flow and the logic
       add about 100 CPU minutes to a CI run of 20 minutes.
     - CI time
     - Each agreement run simulates one temperature, spread over the cores
       by three rows of the project's own beside the locked one, so nine
       runs in all. The flow runs on two threads and the stability transient
       is shorter. The model's block decks and the agreement transient settle
       at the default reltol, the block decks stop by themselves after the
       period they measure, so the count_cold fault no longer runs each deck
       twice, and the conversion bench stops 1 us after idle rises
       (doc/notes/numerics-floor.md).
     - Open. The spec group took 1747 s and the faults 631 s in the clean-clone run of commit debe8e0 (2547 s in all), so CI still misses 30 minutes (doc/notes/ci-wall-time.md).
   * - G2
     - Block decks in their own netlist order draw other mismatch than the
       chip, so sample k is not one chip.
     - weakens the two-point row
     - Every model deck is hp_analog in its own order, ahead of the bench's
       kit cells, and the transistor decks likewise. va_buf at 27 C reads
       765.78 mV in both the model deck and the agreement deck at tt, 27 C, and over ten samples at tt the counts at -40 C of the model and of the transistor runs agree within 0.03% sample by sample (doc/notes/model-mismatch.md).
     - inaccuracy_two_point row; doc/notes/model-mismatch.md.
   * - G3
     - The benches' 4 ns step shifted single periods by about 0.3% on the
       release 0.1 core, more than the agreement row allows.
     - agreement finer than the numerics
     - The error comes from reltol, not from the step: at ff_hot the default reltol reads the period 0.3% long. The supply, transfer, agreement and model decks run at a 4 ns step with reltol 1e-4, within 0.05% of the finest run at every corner. The conversion bench stays at the default reltol, because at 1e-4 its -40 C run passed signoff's 30 minutes in CI. Its code error compares the code with the periods of the same run, so the offset cancels there, but its settle_us is still read at the coarser setting (open). The model's block decks and the agreement transient settle at the default reltol up to 19.8 us and take their own reltol from there, which moved the nominal decks by 0.002 to 0.10%, inside the single-period scatter (F4). The agreement bench prints floor_pct, the settled period against a rerun at 2 ns and reltol 1e-5 from the same settling, at the corner's own temperature (0.002% at tt, 27 C).
     - floor_pct of the agreement bench; doc/notes/numerics-floor.md.
   * - G4
     - A failing logic bench would read as a crash, and counting rising edges
       would not be caught.
     - a fault would not be caught
     - One logic command runs Icarus on the self-checking testbench and the
       reset test, keeps their messages in logic.log in its run folder,
       prints failures and unknown_outputs, and exits non-zero only when a
       tool cannot run. The planted logic fault puts the watchdog back at
       4096 cycles, which the latest-first-edge case catches.
     - logic_bench, logic_reset and the watchdog_4096 fault.
   * - G5
     - Four C_REF units left as dummies lengthen the cold period by only
       about 1.42, since c_ref's wiring stays.
     - the fault could stop failing
     - Six C_REF dummies, and four C_REF units moved to C_OSC, both left the core's switched-capacitor loop without margin, so V_X relaxes and the period breaks up (count_cold 2337 with six dummies). The planted slip draws the integrator's unit copies at twice their length in the layout table and the schematic, which lengthens the ff_hot, -40 C period by 1.96 (count_cold 5686.7 against 2906.3) with the core untouched.
     - count_cold row and its planted fault.
