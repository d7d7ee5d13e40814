Design review
=============

The plan was reviewed by reading and hand calculation before any circuit existed, and fixed before design
began. A second reading of the revised plan gave DR17 to DR21, and a later reading of the plan against the
specification gave R1 to R4. Each row gives the failing case, its severity, the fix, and the test or run of
this project that covers it. "Not yet covered" means that no test or run of the project shows the case yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 5 uA NRL replica gives gm8 near 75 uS against a G_p below 1 uS, so r is near 90 and int1 latches at
       every code.
     - high
     - Current-fed NRL with a head PMOS at Va, working in weak inversion at tens to hundreds of nA.
     - int1 bench, gnet_ns at every code of the trim search (int1_gnet row)
   * - DR2
     - With the output common mode at Va the loads' V_SD equals the NRL's V_SG, which moves by 0.21 V over the
       corners, so the loads reach triode at fast and int2's tails starve at slow.
     - high
     - The CMFB holds the outputs at V_CM, which the NRL does not set.
     - int1 and int2 benches print the load and tail margins at every corner
   * - DR3
     - One 8 uA sink steered to one output gives 4 uA differential, so V_FS halves and the +0.5 FS step
       overloads the loop.
     - high
     - Complementary DAC, a source of I_dac into each output and a steered sink of 2 I_dac.
     - stair bench at tt (staircase_ideal); int1 bench prints v_fs_v
   * - DR4
     - A DAC common-mode current that does not scale with int2 leaves r2 near 1.0 at slow with int1's code.
     - medium
     - No common-mode DAC current; int2 uses int1's unit devices; r2 within 3% of r1.
     - int2 bench at slow (int2_gnet row), r2_r1 printed
   * - DR5
     - An open-loop int1 with a 2 to 3 mV offset rails its outputs, so AC figures come from a wrong operating
       point.
     - high
     - The int1 bench forces the outputs and takes G_net, Gm and the excess phase from currents; it fails when the
       output offset at the operating point exceeds 20 mV.
     - int1 bench (vout_os_mv) at every corner and in the mismatch samples; test of the extraction with a 2 mV
       offset
   * - DR6
     - A voltage-fed cross-coupled pair grows like sinh, so G_net turns negative beyond about 60 mV of x1.
     - medium
     - Current-fed NRL; c1 of 0.15; gnet_ns is the least incremental G_net over a forced sweep of plus and minus
       150 mV.
     - int1 bench at every corner
   * - DR7
     - A square-law NRL drifts with mobility, which gives a right-half-plane pole at slow and 39.4 dB at fast.
     - high
     - Weak-inversion reference and NRL, so a code sets a current ratio that drifts about as 1/T; r0 of 0.62.
     - int1 bench, dc_gain_db, gnet_ns and r_ratio at slow and fast with the 27 C code
   * - DR8
     - "r nearest 0.70" can't be applied from a measured leak, since G_p differs from die to die.
     - medium
     - Fit G_p and g0 to the leaks of all 16 codes and pick r nearest 0.62 without exceeding 0.65.
     - trim search in every bench; unit test of the fit with known G_p and g0
   * - DR9
     - Full scale follows I_ref R, so transistor means move 5 to 17% FS from a model with a fixed V_FS.
     - high
     - The model takes V_FS and the DAC ratio of each corner from block simulations.
     - int1 bench prints v_fs_v at every corner; model_error_pct is not yet covered (the model is not built)
   * - DR10
     - Gm1 of 40 uS gives a third harmonic of -60 to -64 dBc at -6 dBFS at slow.
     - high
     - Gm1 of 20 uS at 20 uA a side, C1 of 10.4 pF.
     - not yet covered: the third-order coefficient feeds the model, which is not built
   * - DR11
     - int2's gate and drain share one common mode, so its pair reaches triode at fast and its tails at slow.
     - medium
     - c2 of 0.5, c1 of 0.15, headroom budgeted at the common mode less the peak.
     - int2 bench prints its margins at every corner; stair at slow and fast
   * - DR12
     - With CLK running in power-down the clock path and the logic draw about 1 uA at fast.
     - high
     - An always-on NOR2 of CLK and PD is the first cell on CLK; the sequencer sits behind a PMOS header; always-on
       gates hold DOUT and READY low.
     - supply bench, pd_ua with CLK running, at every corner
   * - DR13
     - A supply ramp with PD low leaves the flip-flops in random states, so READY can rise before the reference.
     - high
     - The sequencer's reset is PD or not (bias_good and supply_good).
     - wake bench, supply ramp with PD low, at every corner; the Icarus power-up case is not yet covered (the logic
       bench is not built)
   * - DR14
     - A reference that never starts passes the start-up row on its leakage, or a failed measure keeps an old value.
     - medium
     - startup_us is judged against half of the expected current, prints 99 when not reached, and covers a
       100 us supply ramp.
     - ref bench at every corner; the planted fault that disconnects the start-up injector
   * - DR15
     - The staircase needs about 27 us of whole-circuit transient, about 13 minutes a run.
     - medium
     - stair is budgeted at 14 minutes a run and saves few nodes; no planted fault aims at a stair row.
     - one timed stair run at slow, 10.3 minutes on one thread with the sequencer in Icarus
       (doc/simulation-time.md)
   * - DR16
     - A PTAT DAC current shrinks V_FS to 0.156 V at -40 C, so a full-scale input overloads the loop.
     - high
     - The DAC takes a zero-TC current (PTAT plus V_GS/R) from the reference.
     - int1 bench prints v_fs_v at every corner; stair at slow and fast
   * - DR17
     - V_CM tied to the NMOS threshold falls to 0.53 V at fast, leaving int1's pair 0.12 V of V_DS on the +0.5 FS
       step.
     - high
     - V_CM from the centre tap of int1's degeneration plus about 0.38 V of I R.
     - int1 bench at fast prints the pair margin with the step level and the x1 peak forced; int1_gain at fast
   * - DR18
     - int2's DAC sources carry 0.1125 of int1's current, so the DAC's share of G_p differs and r2 reaches 1.0 at
       slow.
     - high
     - Cascoded DAC sources and sinks, adding under 1% to either G_p.
     - int2 bench prints r2_r1 at every corner; int2_gnet at slow
   * - DR19
     - With bias_good alone, a 100 us supply ramp releases the sequencer near 0.5 to 0.65 V, long before the
       loads have headroom.
     - high
     - The reset also waits for supply_good, which watches VDD - V_CM with hysteresis.
     - wake bench holds VDD at 0.8 V with PD low (held_ready_max_v); the 100 us ramp of the whole circuit is not
       yet covered
   * - DR20
     - A current-fed NRL keeps only 0.23 to 0.53 of its strength at an x1 of 75 mV, so a 70% rule can't be met.
     - medium
     - The measured G_net(x1) replaces the rule, and the model takes it as its leak.
     - int1 bench prints nrl_strength_at_peak; the model is not built
   * - DR21
     - A NAND2 of CLK and an active-high PD toggles in power-down and stops the clock in active mode.
     - medium
     - A NOR2 of CLK and PD; the comparator samples on its falling edge.
     - supply bench (pd_ua) and wake bench (ready_us)

A near miss was also noted: at slow, V_CM near 0.6 V equals a short NMOS threshold, so the comparator's input pair
is long-channel.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A code held from 27 C and 1.2 V meets -40 C at 1.32 V and 105 C at 1.08 V, which no locked corner runs.
       There the loads' V_SD, and so G_p, move with the supply against the temperature drift of r.
     - high
     - The int1 and int2 benches hold the code over the four temperature and supply extremes of each process.
     - own rows own_int1_gnet_cross, own_int1_gain_cross, own_int1_r_cross_low, own_int1_r_cross_high and
       own_int2_gnet_cross at tt, slow and fast (r at most 0.836, 0.800 and 0.793 on the extracted int1)
   * - R2
     - Production reads a leak averaged over the x1 swing, which the weakened NRL makes look smaller, while the rule
       was set from the leak at balance. The code chosen in production can then give r above 1 when cold.
     - high
     - The bit-stream measurement of the leak and its conversion to r at balance belong in the model and the
       datasheet.
     - not yet covered: needs the model; listed in signoff/pending
   * - R3
     - Only int1's leak is measured, so a few mV of threshold mismatch between the two NRL heads can turn int2's
       G_net negative when cold, and no run samples int2's mismatch there.
     - high
     - int2 mismatch samples with int1's code at -40 C and 1.32 V.
     - own row own_int2_gnet_cold_mismatch, met in all five samples at tt (least 22.2 nS)
   * - R4
     - At ff, 105 C and 1.08 V the loads get about 0.34 V, and supply_good may keep READY low at a legal supply.
     - medium
     - Headroom is budgeted at that crossing too, and wake runs there.
     - own row own_wake_fast_low_supply (wake at the fast corner with VDD at 1.08 V), where int1's VCM is now
       0.527 V against supply_good's trip of 0.500 V and READY rises 2.60 to 2.67 us after PD falls

Review of the first cut and of the folded plan
----------------------------------------------

The first cut on transistors was reviewed by reading its netlists, benches and logs, with single-corner runs where a
case needed a figure (DR22 to DR34). The plan revised for those findings was reviewed twice more, by reading and by
single-device operating points at the 12 crossings of process, supply and temperature (DR35 to DR44). The rows below
give the state after the integrators were folded. Figures are from the whole ``signoff run
signoff/drytrim.toml`` named in the README, where int1's own figures come from its extracted layout and every
other figure from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The telescopic stack does not fit 1.08 V at 105 C: int1's gain falls to 22 to 30 dB there with the 27 C code
       held, and READY never rises at ff, 105 C, 1.08 V.
     - high
     - int1 and int2 are folded, each output common mode set from the lower of an NRL replica and a
       fold-plus-cascode clamp. On the extracted int1 the least stack margin over the crossings is 31.7 mV (tt),
       26.6 mV (slow) and 28.1 mV (fast), and the least gain 56.9, 56.7 and 55.3 dB.
     - int1 bench, margin_cross_mv, gain_cross_db and gnet_cross_ns over the 12 crossings (own rows); int2 bench over
       the same crossings; wake at ff, 105 C, 1.08 V (own_wake_fast_low_supply)
   * - DR23
     - r moves with G_p, which spans 6.8 times over temperature and supply, while the NRL's strength holds.
     - high
     - int1 takes a zero-TC bias and keeps its sinks and cascodes in saturation, so G_p holds.
     - int1 bench prints r, A_int, A and G_net at each crossing; r_cross_min and r_cross_max
   * - DR24
     - int2 runs at int1's r, so r2 reaches 0.935 at tt, -40 C, 1.32 V and a mismatch sample turns G_net2 negative.
     - high
     - int2 is folded and runs at r2 near 0.3 with its own head current; r2 is at most 0.41 over the crossings
       and its gain at least 50 dB.
     - int2 bench (own_int2_r2_cross, own_int2_gain_cross, own_int2_gnet_cross, and own_int2_gnet_cold_mismatch
       with five mismatch samples)
   * - DR25
     - The free fit of G_net = G_p - g0 q^code overstates G_p (284 against 258 nS) and so r.
     - medium
     - The rule takes G_p from a run with the NRL heads held off, fits the head law to the leaks, and prints the
       residual.
     - tests/test_trim.py on leaks from a known G_p and head law; int1 bench prints trim_gp_ns, trim_free_gp_ns and
       fit_residual_ns
   * - DR26
     - Long lv NMOS mirrors whose drains a switch holds at VDD leak 900 nA of the 1.04 uA power-down current at fast.
     - high
     - Minimum-length footers driven by PD's inverse in the reference, DAC, int1 and the ladder feed. pd_ua is
       0.537 uA at fast (clean-clone CI of 690cb80, schematic), within the 1 uA limit but above the 0.5 uA aimed
       at: int1 168 nA, comparator 114 nA, the always-on gates 110 nA, reference 50 nA, int2 45 nA, DAC 26 nA,
       ladder 20 nA, sequencer 5 nA. No further cut was tried.
     - supply bench, pd_ua at fast and each block's pd_<block>_na share
   * - DR27
     - The staircase under mismatch reaches 3.11 %FS, V_FS is 0.208 V, and sample 4 stops with "Timestep too small".
     - high
     - V_FS of int1 is 0.2008 V at tt (extracted int1). The sequencer's gate decap is a PMOS, with which every
       sample runs. int1's CMFB pair balances with the outputs at VCM, and the worst sample's step error is
       0.91 %FS. int1's input-referred offset in the five samples is -1.35 to +1.38 mV (1.2 mV rms). In a
       mismatch sample the staircase trims the die that it simulates (doc/trim-die.md); its worst step error is
       then 1.04 %FS.
     - stair at tt with five mismatch samples (staircase_ideal_mismatch), met; int1 bench with five mismatch
       samples (offset_signed_mv)
   * - DR28
     - excess_phase_deg was the leak, printed as a lag by abs().
     - high
     - The phase of Gm/(Y_out - G_dc) at the unity-gain frequency; the signed value is printed beside the lag.
     - tests/test_int1.py with a known leak, a known pole and a lead; int1 bench at every corner
   * - DR29
     - vout_os_mv was always 0, the ramp start-up printed 0 when the reference started during the ramp, and the wake
       settle bound was twice the x1 peak.
     - medium
     - Offset from the forced current over Gm; ramp timed from VDD crossing 1.08 V; settle bound from the running
       loop's own swing.
     - tests/test_int1.py (planted offsets), tests/test_startup.py (late reference), tests/test_wake.py (unsettled
       x1); wake_settled misses at slow by the variation of the running swing itself
       (doc/failures/wake-settle-bound.md), listed in signoff/pending
   * - DR30
     - The DAC switches straight from the SR latch, so each edge moves with the comparator's regeneration time.
     - high
     - The DAC drive is retimed by latches on a delayed clock, so its edge no longer follows the regeneration
       time. The error floor over 0.1 to 100 mV is 88.0 dB (tt), 81.4 dB (slow) and 91.1 dB (fast), against
       45.6 dB at slow before.
     - cmp bench (own_dac_edge_floor, own_dac_edge_late) at every corner and at the four crossings
       (doc/crossings.md)
   * - DR31
     - The DAC's gain-boosted cascodes and the reference's V_GS/R loop had no stability run.
     - medium
     - Each loop is broken by Tian's method at every corner.
     - loops bench (own_dac_boost1_pm, own_dac_boost2_pm, own_ref_loop_pm)
   * - DR32
     - Pending reasons that were not true.
     - medium
     - Each pending reason states the measured cause and figure.
     - signoff/pending, read at each release
   * - DR33
     - CI took 53 to 70 minutes against the 30 aimed at.
     - medium
     - KLU, a 1 ns largest step, the sequencer's gate netlist in Icarus during the staircase, start decks that
       solve int1's schematic for the extracted benches, ngspice's default trtol of 7 kept in the staircase deck
       beside d_cosim, the two signoff configurations run side by side and the cmp bench split into three decks.
       Mismatch samples of int1 and int2 run only what their rows read, the trim search's start deck runs under
       ngspice's own iteration limits, and int1_alone's decks start from its schematic's operating point. A
       clean-clone run of commit 86dad9c took 102 minutes 36 seconds on two cores, and one of ec22301, with the
       same benches, 26 minutes 46 seconds on eight. The staircase under reltol 1e-3, or under xtrtol 50, stopped
       in d_cosim and is not kept.
     - the wall time that .ci/run prints; doc/simulation-time.md
   * - DR34
     - The loop check's "ideal" run is not ideal (delay rounding, substep weighting, window).
     - low
     - Belongs to the real-number model, which is not built.
     - not yet covered: listed in signoff/pending (loop_check_ideal and the model rows)
   * - DR35
     - Bleeding the telescopic pair still misses by 19 to 97 mV at 105 C, 1.08 V.
     - high
     - Fold each OTA; close the headroom table at the 12 crossings before sizing.
     - doc/headroom.md; int1 bench margin_cross_mv
   * - DR36
     - A common mode of VDD less a load replica's V_SG misses the window.
     - high
     - The reference follows the binding edge.
     - int1 bench prints vcm_v and the margins at the crossings
   * - DR37
     - With r at 0.3 and A_int at 36 dB, A is 39.1 dB.
     - medium
     - A_int of at least 37 dB at every crossing.
     - int1 bench, a_int_cross_db and gain_cross_db (own_int1_gain_cross)
   * - DR38
     - supply_good compared VDD - V_CM with the loads' V_SD, which is constant once V_CM follows VDD.
     - high
     - supply_good compares VCM with an NMOS-side replica of the room that the sinks and int2's tails need.
     - ref bench (own_ref_held_supply, own_ref_low_supply_good, own_ref_starved_band); wake with VDD held at 0.8 V
       and at ff, 105 C, 1.08 V
   * - DR39
     - The run-time budget was not revised.
     - medium
     - stair at 12 minutes a run at slow, the sequencer in Icarus during the staircase only.
     - one timed stair run at slow (10.3 minutes); the CI wall time
   * - DR40
     - Plain long-L sinks leave A_int near 26 dB.
     - high
     - Cascoded sinks in int1 (A_int 51 to 56 dB over the crossings).
     - int1 bench, a_int_cross_db
   * - DR41
     - Input-referred noise of 26 to 29 uV thermal and about 59 uV flicker in 50 kHz.
     - high
     - An int1 .noise run prints thermal and flicker apart. It gives 89 to 108 uV over the corners. Four sizing
       attempts, recorded in doc/failures/int1-noise-folded.md, brought it to 40.4 uV at best, because 79% of the
       power is the current noise of the reference's IDAC mirrors and the DAC's bias, which reaches the input times
       V_FS, and the thermal part alone is 31 to 38 uV.
     - int1 bench (noise_uv, own_int1_noise); listed in signoff/pending
   * - DR42
     - A reference on the NRL edge alone sits outside the window at 105 C.
     - high
     - The lower of an NRL replica and a fold-plus-cascode clamp.
     - int1 bench, margins and vcm_v at the crossings
   * - DR43
     - The NRL's cross pair leaves saturation at 105 C.
     - medium
     - NRL units of 0.5u/16u with their bulk on VDD, so the body effect raises V_SG most where the head drops
       most. The cross pair keeps 46.1 mV at ff, 105 C, 1.08 V (schematic, doc/failures/int1-crossing-margin.md).
     - int1 bench, margin_cross_mv at fast (own_int1_margin_cross)
   * - DR44
     - Offset sigma of the folded OTA about 2.49 mV.
     - medium
     - Larger tails, fold sources and sinks, with rppd degeneration of each mirror device, drawn common-centroid in
       their own guard rings. int1's offset is 1.2 mV rms over five samples (extracted int1).
     - stair with five mismatch samples (staircase_ideal_mismatch); int1 bench with five mismatch samples
