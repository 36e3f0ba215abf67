Design review
=============

The plan was reviewed before design by reviewers who had only the requirements
and the plan. Their findings DR1 to DR8 were fixed in the plan, and a second
reading of the plan gave R2-1. The plans for the drawn core and the model were
reviewed the same way after the whole circuit worked, which gave DR9 to DR13, the
plan to land CI on a two-core machine gave DR18, and the plan for flat gain to P1dB gave DR14 to DR17.
The plans for a cheaper sign-off, for flat gain by the base-feed law, for
standby and for the drawn shell gave DR20 to DR24, of which DR24 belongs to the
drawn shell and is not built yet, and the same review's reading of the sign-off
cost and of the model gave R4-1 and R4-2. A reading of the linearizer's sizing
against the kit's beta gave R5-1. The table keeps each failing case, its severity,
the fix that the circuit now carries, and the bench figure or test that covers
it. Where the covering run belongs to a later part, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the common-base base tied to VCC, the collector swings only 0.40 V
       at 1.4 V, 125 C, slow, and P1dB at RFOUT falls below 5 dBm after the
       match loss and the choke's DC drop.
     - blocks p1db, vpd_drift
     - The Qcb base sits one VBE (a diode at Qcb's current density) plus 89%
       of the supply above it, from an rppd divider that needs no headroom of
       its own. The load line is set at the port (22 ohm at the collector) and
       the 2 nH choke's drop is in the headroom.
     - compression bench at every corner and temperature: p1db_dbm, psat_dbm,
       vce_peak_v, vcb_peak_v
   * - DR2
     - The folded linearizer's return loop gain follows beta, reaches 0.55 at
       slow, 125 C, and crosses 1 under drive.
     - blocks iq_drift
     - The loop-free variant: Q4 is biased from its own diode Q3, fed by a
       resistive share of IREF, so the return into X does not reach Q4's base.
       The only loop left runs through the share resistor.
     - quiescent bench: loop_gain (by perturbation, below 0.06); compression
       bench: loop_gain_max, held at most 0.5 by the project row return_loop
       in place of the plan's 0.1, since Q4's drive does not see the return
       here (the linearizer note gives the reason); return_ratio_max printed
   * - DR3
     - With X at one VBE, Q1's base current comes out of IREF; at A1/A2 = 100
       the fall of beta at slow, 125 C costs 6% of Iq, and Q2's connection
       was unstated.
     - blocks iq_drift
     - Q2 is diode-connected at X with R2 in its base lead, A1/A2 = 100/12,
       and Q1's ballast is R2 A2/A1, so both base-current drops match.
     - quiescent bench: drift_pct at every corner (iq_drift)
   * - DR4
     - A one-instance replica against 100 instances of Q1 has a sigma near
       10% under the kit's per-instance area draw.
     - blocks replica_error
     - A test-mode bank of 100 unit instances at Q1's density, fed from X
       through its own ballast equal to Q1's, divided 100:1 by a large PMOS
       mirror. The common-centroid array comes with the layout.
     - replica bench, 30 seeds at every corner and temperature (replica_error)
   * - DR5
     - sg13_hv switches have no overdrive at 1.4 V, -40 C, slow, with their
       source near 0.8 V, and Q4 under a PMOS diode sits near saturation.
     - blocks replica_error
     - Switches sit with their source at a rail or are sized transmission
       gates; every conducting HBT keeps at least 0.45 V of VCE at the slow,
       cold corner.
     - replica bench: switch_drop_mv; quiescent bench: vce_min_v (Q1, Q4 and
       the bank)
   * - DR6
     - The quiescent grid has no 27 C point, the start-up window runs into the
       RF and TEST events, and detector levels set by input power miss the
       fixed output levels.
     - blocks iq_drift, startup, vpd_drift
     - 27 C is in the grid; start-up ends before the RF burst and each event
       has its own recovery figure; detector levels are interpolated at
       measured output powers.
     - the quiescent, whole and detector benches
   * - DR7
     - Compression and whole runs with supply ramps and long RF windows take
       35 to 60 minutes of CI on 8 cores.
     - degrades margin
     - RF benches start from the operating point; only the whole bench ramps
       VCC, with no RF during the ramp; at most 1 us of RF per run.
     - .ci/run prints the wall and CPU time of make test, and make test the
       wall time of each signoff run; the CI budget note has the table
   * - DR8
     - VBC above the op-amp's input range at slow, -40 C, and an open VBC pin
       leaves the bias undefined.
     - degrades margin
     - VBC range 0.10 to 0.30 V and an on-chip 100 kohm pull-down on VBC.
     - refloop bench at VBC 0.10, 0.25 and 0.30 V at every corner;
       quiescent bench: iq_open_ma with VBC open
   * - R2-1
     - With the folded linearizer's three loop limits, the return lifts X by
       only 2 mV at 6 dBm while Q1's ballast drop grows by 4 mV, so Q1's base
       bias falls with drive, and only p1db_plain_dbm would show it.
     - blocks the technique
     - The loop-free variant with a 1:20 return of 0.2 mA, and R2 with its
       ballasts halved twice (now 0.75 kohm and 89 ohm) so that the rise of X
       outruns the ballast drop at slow, 125 C.
     - project rows technique_p1db (p1db_gain_db above 0.1 dB) and
       technique_lift (base_lift_mv at 6 dBm of output, at least 0) at every
       corner and temperature
   * - DR9
     - Once pa_core is extracted, nested probes such as
       v(xdut.xcore.xcascode.mid) and the currents of paralleled devices
       (the 12 Q2 units, the 20 return PMOS, the switches) name nothing, and
       the compression, quiescent and replica runs fail.
     - blocks p1db, iq_drift, replica_error
     - Every probed net is a port of its block and a labelled net of pa_core
       (MID, CBB, X, Y, B2, B3, E4, D4, RET, BASE, BIAS, BANKB, COL). Currents
       are read as drops across labelled rppd resistors, whose value at the
       corner each bench takes from an rppd copy on a known current. The return
       mirror feeds X through its own sense resistor XRRET for this.
     - sparam, compression, quiescent and replica benches on the extracted
       core under signoff run
   * - DR10
     - Settled detector levels at the 13 ns time constant double the detector
       run and bring the CI total near 162 CPU-minutes before extraction.
     - blocks landing
     - The detector load is halved to 4 kohm (about 9 ns into the pin load),
       six levels 3.6 dB apart are held 40 ns each, and the bench runs -40,
       27 and 125 C on the core's schematic.
       vpd_settle_mv is printed and held below 0.5 mV by a project row.
     - detector bench; .ci/run prints the wall and CPU time of make test;
       the budget table in the CI budget note
   * - DR11
     - After extraction a patch to pa_cascode.sp, pa_linearizer.sp or
       pa_replica.sp moves nothing that is simulated, and drc and lvs exist
       only in kind analog.
     - blocks landing
     - fault_circuit is planted in pa_opamp (the input pair wired to the
       opposite inputs) and caught by ref_stability on the refloop bench;
       fault_layout is planted in layout/pa_core.py (a Q1 column of the array
       typed as a bank column), rebuilt by its build and caught by lvs in the
       pa_core configuration.
     - the faults check of both configurations
   * - DR12
     - The model's fault cannot be caught by model_gain, which compares the
       model with the same faulty circuit, nor by evm, a stretch row.
     - blocks landing
     - The model fault, fault_circuit_model, draws Rref in rhigh, whose
       temperature coefficient the reference loop passes on to IREF. It is
       caught by the binding row iq_drift, and the model's fitted drift
       iq_drift_model_pct moves from -1.93% to +26.6% at tt.
     - the faults check of signoff/scoutpa.toml; the model note
   * - DR13
     - A crossing corner added to signoff/scoutpa.toml reruns nearly every row,
       and the known failing crossing would fail CI everywhere.
     - blocks landing
     - The crossing corners live in signoff/crossings/crossings.toml, outside
       ``signoff/*.toml``, and run by make crossings.
     - make crossings; the crossings note
   * - DR14
     - Degeneration alone cancels the rise of gm only near gm RE = 1, about
       3.5 ohm in all, which halves gm, costs about 5 dB of gain at slow,
       125 C and 23 mV of VCE against 12.5 mV of margin, and moves with VT
       over temperature.
     - blocks gain_flatness; misdirects the AM-PM attempts
     - A budget of every lever's effect on expansion, AM-PM, gain at slow,
       125 C, P1dB and headroom was drawn up from schematic trials before the
       attempts, with input-side compensation among the levers. It showed
       that the phase turns at the cascode's voltage limit, so the attempts
       softened the common-base bias instead of degenerating the emitters.
       No attempt met the ampm row or flat gain, and both stay in
       signoff/pending.
     - the linearizer note's budget and attempt tables
   * - DR15
     - With resistance under the emitters, the quiescent bench would still
       read VCE against ground and print a headroom that the circuit misses.
     - a row passes on a circuit that misses it
     - No attempt moved the emitters of Q1 or the bank off ground, so VCE
       against ground is still the true VCE. A design that adds emitter
       resistance must label one emitter net of a Q1 unit and of a bank unit
       and read VCE across it.
     - quiescent bench (headroom); the linearizer note's budget
   * - DR16
     - The plain-mirror reference of the compression bench typed in its own
       match and kept a ballast near 150 ohm and R2 of 1.5 kohm, while the
       core has had 89 ohm and 0.75 kohm since the second base-lift attempt,
       so part of technique_p1db's margin was the ballast, and a change to
       the match or the load line would move scoutpa but not the reference.
     - technique_p1db judged something else than the technique
     - The output match and collector feed are one subcircuit, pa_match, used
       by scoutpa and by the plain copy, and the plain mirror carries
       pa_linearizer's own R1, R2, CX and ballast. The plain copy also has
       its own VBC source, since both copies drew their bias through one
       1 kohm resistor.
     - compression bench (p1db_gain_db, base_lift_plain_mv); the test that the
       plain mirror's R1, R2, CX and ballast equal pa_linearizer's; the
       linearizer note's before-and-after table
   * - DR17
     - The compression sweep had no level between -24 and -12 dBm and a
       5 dB step from -12 to -7 dBm, and its levels were still moving at
       their ends, so an unsettled bias read the expansion low.
     - degrades margin; gain_flatness could pass falsely
     - The settling record holds a 1 dB grid 14 ns a level at tt, 27 C and
       fast, 125 C. On the first drawn core it showed the old sweep reading
       the expansion 0.25 to 0.51 dB low, because the return mirror's gate D4
       settled with 11 to 13 ns. The bench spaces the expansion's levels
       2 dB and holds them longest, at the same 63 ns. On the core of
       d1ff7b3, whose return settled with 1.9 to 2.6 ns, the bench read the
       expansion 0.042 and 0.027 dB below the record, inside the 0.05 dB aim.
     - the record "Bias settling under a stepped tone" made at commit
       d1ff7b3 against the sign-off run of the clean-clone .ci/run of
       d1ff7b3; the linearizer note
   * - DR18
     - From 198 to 150 CPU-minutes needs 48, the cuts in view came to 27 to
       37, and the flat-gain work then adds a settled model sweep, a second
       drive level (about 9 CPU-minutes) and a redrawn core, so it could not
       land inside 150, with no room left for pa_shell.
     - blocks landing of the flat-gain work
     - The two-core work aims at 135 CPU-minutes on 8 cores and 80 minutes on
       2 cores. The configurations run one after another, the compression
       bench runs on trap with a 5 ps ceiling, the whole bench's burst on trap,
       and the replica bench goes straight to gmin stepping and takes its
       normal-mode operating point at typical only.
     - .ci/run on clean clones of commit 41967c7: 85.4 minutes under
       taskset -c 0,1 and 162.0 CPU-minutes on six cores beside it. Of
       commit 79ff959: 70.9 minutes under taskset -c 0,1 and 132.9
       CPU-minutes on 8 cores alone, inside both aims; the budget note's
       table
   * - DR19
     - The model fitted its own short sweep (nine levels of 4 ns, gear,
       16 ps ceiling), on which the bias was still moving and the tone was
       coarsely integrated, and was judged only at its own P1dB drive, made
       the same way. Its curve sat off the compression bench's levels by up
       to 0.69 dB of gain and 2.3 deg of phase, and its own row could not
       show it.
     - degrades margin; the model's EVM and curve could not stand as
       predictions
     - The model's sweep runs the compression bench's own levels, options
       and time step, read from its deck, with one level above, and the
       drive holds a second level 3 dB below the model's P1dB. The bench
       prints its gain and phase error at both drive levels, and the model
       note holds the comparison with the compression levels at each
       corner.
     - the sign-off run of the clean-clone .ci/run of commit 88e1d03
       under taskset -c 0,1: the model within 0.021 dB and 0.34 deg of the
       compression levels up to P1dB at every corner, and within 0.07 dB
       and 0.04 deg at the drives it did not fit; the model note
   * - DR20
     - The flat-gain law asks a base feed near Q1's r-pi, about 1.2 kohm at
       slow, 125 C and about 5 kohm at fast, -40 C. A fixed 2.4 kohm rppd
       feed is 2.1 r-pi at slow, 125 C, which puts the gain 1 dB down near
       2 dBm of output, under the p1db row, and 0.48 r-pi at fast, -40 C,
       which leaves 1.6 dB of expansion.
     - blocks p1db at slow, misses flatness at fast
     - No attempt at the base-feed law is made. A fixed resistor matches one
       end of the range only, and a feed that tracks beta VT would need a
       second VBE at X, which the headroom at 1.4 V rules out.
     - the lever table of the linearizer note (the ballast and R2 trial) and
       the section Linearity: flat gain to P1dB of the architecture
   * - DR21
     - At 6 dBm of output, where base_lift_mv is read, flat gain needs Q1's
       internal junction 12 to 29 mV under its quiescent value, so the lift
       would land near -9 to -25 mV and fail technique_lift at all nine
       points. The row's text said "at the P1dB drive" while the bench reads
       it at 6 dBm of output.
     - fails a met row
     - Flat gain is pursued only as far as technique_lift allows, as a
       budgeted attempt; no gate is eased. The row's text now says 6 dBm of
       output.
     - the lever table and attempts of the linearizer note; compression
       bench (technique_lift) in every sign-off run
   * - DR22
     - A small-signal gain 0.8 to 0.95 dB above a plateau that wanders within
       0.2 dB meets the evm row, but puts P1dB at the plateau's first dip,
       near -4 dBm instead of 10 dBm at slow, 125 C, and the gain at -10 dBm
       at 10.7 to 10.8 dB against the main row's 11 dB.
     - breaks p1db and main
     - The shape is not a design target. The evm row stays a stretch row,
       printed unmet, with this analysis as the reason it is out of reach
       within the locked rows.
     - the record "EVM floor of ideal limiters", whose plateau curves give
       0.98 to 5.39% at 3 dB back-off (five of six under 4%);
       signoff/pending (evm)
   * - DR23
     - The review's machine ran the same testbenches 1.75 to 2.35 times
       slower than the project's, and identical decks vary 12 to 26% from
       run to run, so 60 minutes on a fast machine can pass CI's 120-minute
       stop on a slow one. A base feed of kohms at BASE would also lengthen
       the levels again.
     - breaks the CI limit
     - The limit is 45 minutes of .ci/run under taskset -c 0,1 on the
       machine that runs it, with the CPU time of make test measured beside
       that of commit d079103. No base-feed attempt was made, so BASE keeps
       its time constant.
     - .ci/run on clean clones of d1ff7b3 under taskset -c 0,1 and of
       d079103 beside it: 90.2 minutes, and 161.0 against 167.3
       CPU-minutes of make test, so both limits are missed and listed in
       signoff/pending (ci_budget); the budget note
   * - R4-1
     - The sign-off's cost sits in the circuit's slow nodes: the return
       mirror's gate D4 (11 to 13 ns), VPD (about 9 ns into the pin load)
       and operating points that fail plain Newton and need gmin stepping
       at every run.
     - blocks landing from a slow two-core machine
     - The return mirror is on 0.45 um gates and settles with 1.9 to 2.5 ns,
       and the whole testbench's burst is 25 ns. The plain-Newton failure is
       the kit model's (kit note), and a faster VPD pole costs slope in
       proportion, so both stay; Y behind Q3's 58.5 kohm base lead still sets
       the compression levels' length.
     - the linearizer note, section Return speed; the kit note "Operating
       points and npn13G2 self-heating" (make kit-newton); the budget note
   * - R4-2
     - The bias has a memory of the envelope: on the first drawn core the
       third-order products of two tones at -13 dBm each (tt, 27 C) stood
       2.8 dB apart at 10 MHz of spacing and 10.7 dB apart at 40 MHz, where
       the memoryless model gives equal sides, so its EVM and ACPR rest on
       an unchecked assumption.
     - degrades the model's predictions
     - The return settles five times faster, and the two-tone record states
       over what envelope bandwidth the model's IM3 holds.
     - the record "Two tones against the memoryless model" (make
       record-twotone, commit a96bf31): at -13 dBm a tone the sides lie
       0.95, 1.64 and 0.67 dB apart at 10 MHz and 3.69, 7.45 and 2.37 dB at
       40 MHz at tt, slow and fast, so the design target is missed and
       listed in signoff/pending (twotone_memory); the model note
   * - R5-1
     - R3 was sized for a beta4 of 632, but npn13G2 gives 755 at Q4's
       quiescent point, so rule (1) was missed by 20%.
     - misses the technique's sizing
     - R3 is 310 ohm.
     - project row rule_ratio (quiescent bench, tt)
