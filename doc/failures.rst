Design failures
===============

Each entry is a failure met while building the loop, with its cause and its fix. An entry marked
open has no fix yet and stands on the pending list.

Loop bench
----------

- **XSPICE oscillator stalls the transient.** The behavioural ring was first a ``d_osc`` and
  ``d_fdiv`` pair. With any transistor block in the loop, ngspice stopped with "timestep too
  small". The event-driven oscillator and the analog step control disagree after a rejected step.
  The ring and dividers are now a phase integrator that holds only the frequency deviation, with
  FB made from the divided phase by a smooth function of time.
- **Default charge tolerance hides the edges.** ngspice's default ``chgtol`` of 1e-14 C is larger
  than any node charge in these blocks, so the step control jumped over edges and then failed to
  converge ("timestep too small" at the first FB edge of refbuf and pfd alone). The loop decks set
  ``abstol=1e-13 chgtol=1e-18`` and a maximum step of 5 ps, which is 50 points a ring cycle.
- **Parked amplifier nodes.** With the pump's amplifiers parked, the operating point and later
  steps could fail for want of a DC path. ``rshunt=1e12`` gives every node one, at most 1 pA at
  0.7 V.
- **No operating point for the whole top.** The ring's band loads and the dividers defeat gmin and
  source stepping, and with ``.nodeset`` on the ring the solved point still failed at its first
  time step. Runs (b) start from zero (``uic``) with the node voltages of the analog core's own
  operating point as ``.ic``.
- **Inner device nodes start at zero.** ``.ic`` cannot reach the inner nodes of the BSIM-CMG
  devices, so under ``uic`` they start at 0 V. The first step drew 370 mA from the supply and pulled
  VX from 0.38 V to 0.11 V, and VCTRL then fell 70 mV, which put FB 90 to 420 ps late in what
  should have been a locked start. VCTRL and VX are test ports of the top now, and the bench holds
  them from a source through a bench switch until just before the first FB edge.
- **FB glitch at the start.** Under ``uic`` the divider's output rises for a moment in the first
  picoseconds. FB edges before the divider leaves reset are ignored.
- **Oscillator slower in the loop.** With div2 on P0 the loop's oscillator runs 2.2 % below the ring
  bench's tuning curve at tt (0.9 % at ss), so a VCTRL taken from that curve alone started the
  lock runs off frequency. Two free runs of the oscillator path with the dividers trim VCTRL to
  within 300 ppm at tt.
- **No core operating point at ss and ff.** At ff, and at ss in the sign-off run, the operating
  point of detector, pump, filter, multiplier and bias does not converge, so runs (b) cannot start
  there. At ss it converged in a run by hand with the same circuit. The cause is not found yet, and
  the rows at every corner stay open.
- **Lock runs off their offset.** REF was placed on the FB edges of the oscillator path run
  alone, but in the whole top, whose bias lines carry more loads, the ring started 14 ps later at
  tt, so the runs started at +5.1 and −14.9 ps. An idle run of the whole top (REF low, VCTRL and
  VX held) now gives the FB edges. The lock runs still move about −15 ps in their first, unjudged
  cycle, where they release the hold and the idle run does not; that is still open.
- **Pump off balance after the start.** Under ``uic`` the devices' inner nodes start at zero. That
  kicked IREF and the pump's replica loop: its UP bias sat near 0.61 V instead of 0.36 V (UP
  sources nearly off) for about 8 ns and then overshot. The pump's first pulse gave −4.7 fC for a
  −15 ps error, and the next cycles up to 2.8 fC more than the error asked for, decaying over five
  cycles; three cycles of the −10 ps run had the wrong sign. The pump alone, started from its
  operating point, gives −0.003 fC a cycle for equal 70 ps UP and DN pulses. The bench now holds
  IREF and the pump's replica and dummy nodes with VCTRL and VX until 1.9 ns, and a run with three
  REF pulses gave pulse charges within 0.1 fC of 72 µA times the error.
- **Detector starts half set.** The operating point left both pfd latches at mid-rail, so the
  first edges asserted UP for 3 ns and could pair each REF edge with the wrong FB edge. The loop
  decks now start both latch outputs idle with ``.ic``. A missing node in an ``.ic`` is an error.
- **Lock runs started 15 ps early.** REF was placed at the source, and refbuf's own delay of 17
  to 25 ps was left out. The idle run now measures that delay from one REF edge and the lock run
  places REF with it. The first judged error is +24.8 ps at tt and +25.0 ps at ss for +25 ps.
- **No core operating point at ff.** With ``.nodeset`` the latches' Newton steps ran to NaN at
  every node, and gmin, KLU, more steps and a larger ``rshunt`` did not help. The latches are now
  held by ``.ic`` through the operating point of a 2 ps transient, which converges at every corner.
- **No 5 ps step (open).** The top stops with "timestep too small" at 17 ps under ``uic`` or when
  the ring starts, after a singular-matrix warning at the inner drain node of a MOS capacitor
  whose drain and source share one node (div2load's first, then the ring's band loads). Runs on
  copies of the model showed the cause is the kit's gate-to-channel current. With it off in every
  device the 5 ps run completes, while off in those capacitors alone the run still stalls when
  START falls. Breakpoints every picosecond over the first 30 ps cure only the stall at the start.
  The lock runs keep 2 ps. At ff and -40 °C even 2 ps collapses just after START falls, so a
  collapsed top run is repeated at 1.5 ps and then 1 ps.
- **Acquisition did not settle on transistors.** With run (a) started in acquisition (MULT low) as
  the logic runs it, the transistor loop kept a limit cycle of -136 to +92 ps at tt with a period of
  about 15 cycles, the period of a loop whose filter is C2 alone. With MULT low the multiplier's
  sense node S carried 250 nA of bias, while VX moving 30 mV in 30 ns through Ca needs about
  20 µA, so S followed VX and Ca dropped out. The multiplier now holds S with a push-pull pair while
  MULT and CALSEL are both low (see the multiplier's entries).
- **Behavioural multiplier stalled when MULT rose.** A current of ddt(VX) scaled by MULT stopped
  the run at the MULT edge. It is now a switched capacitor that tracks VX while off.

- **Run (b) drifted at ss after the hold.** Under ``uic`` the bias's long PMOS reference diode was
  kicked to 0.87 V and took 2.5 ns to settle, and IBV with it, so VX fell 11 mV when the hold was
  released and FB drifted 10 ps late over two cycles. model_match read 28.2 % at ss. The
  reference's gates and IBV are now held with the pump's nodes, and ss reads 19.6 % (hand run).
  VX still steps about 9 mV down within 0.1 ns of the release, so FB drifts 6 ps late. Holding the
  multiplier's G or S node as well did not change that step, and holding every multiplier node
  stalled the run, so its cause is not found yet.
- **Held gates chattered at tt.** The 10 Ω holds on the reference's gates and IBV, nodes of a few
  femtofarads that carry no current, made trap alternate on them at every step until the release.
  At tt the step stayed at 0.25 ps from 0.5 to 1.5 ns, so the idle run took 7.4 CPU-minutes against
  1.6 at ss, and run (b) paid the same at its start. Those three nodes are now held through
  1 kΩ, which moves them by microvolts, and the first nanosecond of the idle run at tt took 10 s
  instead of about 5 minutes (hand runs on the deck of the sign-off run of 36dfba0).

Charge pump
-----------

- **Replica loop rang.** With a Miller capacitor alone, the right-half-plane zero sat near the
  crossover because the replica PMOS has only about 0.12 mS. The loop rang after the first UP pulse
  and left the sources off for several cycles. A 10 kΩ resistor in series with the capacitor moved
  the zero.
- **Charge sharing into VCTRL.** Dummy nodes held near 0.35 V gave 15 % UP/DN charge mismatch a
  pulse at 0.15 and 0.55 V. Followers now hold both dummies at VCTRL, and the mismatch is 0.5 to
  2 %.
- **Port names clashed with nets.** ngspice ignores case in node names, so ports TAILN and TAILP
  of the amplifier shorted its internal ``tailn`` and ``tailp`` and the pump gave 16 µA. The ports
  were renamed.
- **DC convergence at ff.** One deck holding all cases never converged, and the EN = 0 point failed
  at ff. The bench now runs one deck a case, the disabled amplifiers tie to the rails, and the
  followers carry a 9 µA bleed.

- **Pump current spread under mismatch.** The pump's current came from one 2-fin reference device,
  and each unit's mirror devices and the replica were single instances at gm/ID 13 to 16, about
  22 % one sigma by the per-instance rule. Seven seeds gave Ip from 52 to 91 µA. Every device that
  sets Ip or the UP/DN match is now many long slvt instances, and the threshold-step reference
  runs 32 instances a side at four times the current.
- **Headroom at slow transistors with fast passives.** The first mismatch rework used units of
  eight instances at gm/ID 10, which needed 0.42 V of gate drive at ss, 0.665 V, 125 °C and
  rscale 0.8, while the PMOS feed left the reference's follower 0.11 V. IREF fell 12 %, the replica
  amplifier railed at VCTRL 0.55 V and the match reached 12.1 %. The unit is now sixteen
  instances at gm/ID about 14, the up mirror sixteen instances, and the PMOS feed runs at
  0.25 µA a fin.
- **Replica loop rang at ff.** With the up mirror's gate load doubled, the 2-fin pass NGP1 made a
  slow pole, and three UP pulses carried 8.84, 8.37 and 11.04 fC. NGP1 has 8 fins.
- **Fixed share rose 3.9 %.** With the new unit the ring's fixed-share mirror no longer lost
  current to channel-length modulation. RREP moved from 5.8 kΩ to 6.08 kΩ.
- **Pump match trades between the crossings (open).** The replica amplifier's systematic offset
  follows its output level, and the up mirror is in triode at VCTRL 0.55 V with 0.665 V of supply,
  so slow and fast PMOS pull the match opposite ways. Fast and hot at low supply reads 2.62 %
  (crossings note). Longer fold and output devices did not help, and a fix needs more amplifier
  gain at 0.665 V.
- **Seeded bias stalled near VDD.** The flat bias of a seeded part stopped the pump's DC sweep at
  ss and -40 °C with VCTRL at 0.65 V. IREF does not depend on the bias's control input, so seeded
  parts hold it at VMID.

Capacitance multiplier
----------------------

- **Stacked mirrors did not converge at ff.** Every mirror of the multiplier rebuilt as stacks of
  one-fin l=80n instances (gm/ID about 16, 794 transistors) cut the seeded offset before the null to
  20.5 ps at ss, but at ff neither the nominal part nor the seeds found an operating point: rshunt
  at 1e12 or 1e10 did not help, gmin and source stepping converged once in 35,754 iterations, and
  only a start from ff's own node voltages solved the nominal part. The stacks also halved the
  sense loop's gain, so the series resistance rose from 288 to 660 ohm and the mode-switch step
  error from -4.8 to -17.9 % at ss. The attempt is not in the design.
- **Off bank switches leaked at ss.** In the same attempt, slvt transmission gates of the groups
  that were off leaked +300 nA at code 0 and +419 nA with MULT low. Two-fin lvt gates brought the
  idle leak to 45 nA at ss.
- **Code sweep lost its solution.** A DC sweep that stepped the code bits through B-sources failed
  where a bank switched on. The vcm bench solves separate operating points at codes 0, 1, 2, 4, 8,
  16 and 31 and with MULT low, adds the others up from the bits (exact at DC, since the banks do not
  load G or PB), and checks code 31 against its sum.
- **Operating point from the previous code diverged.** Starting each point from the last one went
  to NaN at code 31 on one seed at tt. The bench solves that seed again with every point from
  scratch.

- **Leak from output conductance.** Two-high units at 250 nA leaked 689 nA over VX 0.15 to 0.55 V,
  because the early voltage is 2 to 4 V in weak inversion and (n - 1) times the bias comes back
  through the banks. Four-high units, half the unit current and S at 0.25 V brought it to 178 nA.
- **Floating wire load.** A unit subcircuit tied its wire load to a VSS that was not one of its
  ports, so the node floated and the operating point failed. The unit got a VSS port.
- **CALSEL switch too weak.** At 16 fins the switch added 338 Ω, 13.5 % of R1. At 64 fins it adds
  84 Ω.
- **Ringing at VX.** Driven through R1 in the loop, VX rang at about 0.8 GHz with ±20 mV after each
  pump pulse, which the AC test from an ideal source hid. Behind R1 the bank current returns
  through Ca into S, which multiplies the inner loop gain by n and put its crossover at 1.4 GHz,
  above the bank-gate pole. A 1.2 fF capacitor at the follower, an 8 µA follower and one device
  a unit under a shared cascode brought the ripple to 0.012 mV and the vcm from 620 to 223
  transistors.
- **Leak under mismatch (open).** With 10 mV one-sigma offsets the leak is -0.7 to +3.5 µA for
  four of five seeds and 4.8 to 16 µA for one whose gate node G sits 30 mV high, which is 541 ps of
  static offset at ss and 815 ps at ff against 18 ps. Halving the bias gave 0.76 µA rms against
  1.3 µA but doubled the series resistance, so it was not kept. With the acquisition pair the
  seeds draw other offsets (the instances changed), and the worst is 436 ps at ss and 687 ps at ff.
  A second attempt rebuilt the sense leg and the Y bias each as eight parallel strings of four
  series units (32 instances at the same strength). Over the five seeds the offset fell to 118 ps
  at ss and 113 ps at ff, still six times the limit, because units at a gm/ID near 30 spread about
  30 % each and averaging alone cannot go much further. The strings also moved n by -0.75 % at ss,
  raised the nominal leak to 413 nA at ss and 201 nA at ff and the step error at ff to 4.2 %, so
  the attempt was not kept. Units at a gm/ID of 15 or less, or a leak trim at start-up, remain.
- **Parked idle banks stopped the ff operating point.** Taking the bank units' gates off G and PB
  and tying them to their rails while EN is low cut the acquisition leak at ss from 520 to 66 nA,
  but the vcm bench's AC run with MULT low found no operating point at ff with any parked state,
  with or without node sets and rshunt. It also raised the ripple at VX from 0.057 to 0.089 mV,
  through the gate switches in series with G. It was not kept.
- **S not held in acquisition.** With MULT low, Ca's current had only the 250 nA of Y's bias to
  source it, and at ss the capacitance seen at VX read 9.9 pF charging and 0.3 pF discharging
  against 21.1 pF, with S moving 484 mV. A source device on S driven from Y, parked while MULT or
  CALSEL is high, fixed the discharging side. The sense leg could not then sink 20 µA at ss (S rose
  41 mV and the charging step read 4.7 pF), so a sink driven from G was added beside it. The vcm
  bench now reads 20.8 and 21.6 pF at ss and 17.3 pF both ways at ff, with S within 4.1 mV.
- **Source gate loaded Y.** With the source device's gate tied straight to Y, n rose 0.65 % at ss,
  the narrow-mode step error went from -4.1 to -7.9 % and the ripple at VX doubled. Its gate now
  passes through a switch and is parked at VDD in narrow mode.
- **Enable devices leaked.** lvt series enables on the acquisition pair added 14 nA of narrow-mode
  leak at ss. The source device's rail is now switched low with its gate parked high, so it is
  reverse biased, and the sink's switch is an sram device (0.2 nA into S).
- **No AC operating point at ff.** The vcm bench's AC run with MULT low stopped at its operating
  point ("trouble with node ibv"). A node set on IBV in the AC runs fixes it.
- **Idle bank gates leak in acquisition (open).** With MULT low the banks' transmission gates
  leak 363 to 520 nA into VX at ss, about 27 ps of static offset in acquisition, which lengthens
  acquisition at ss. Parking the banks while idle is the likely cure, but the first attempt broke
  the ff operating point (below).
- **n too high when hot.** n rises 2.5 % at 125 °C, and with a fixed weight of 13 the untrimmed
  R1·C1 read +36.9 % at ss. The fixed weight is now 12.5, so n = 13.5 + code/2.

- **Leak attempt 3, 16-instance sense leg (not kept).** At 15.6 nA a fin G sat lower, so an slvt
  gate buffer left the common-gate device 90 mV and the series resistance doubled to 649 Ω at ss.
  An lvt buffer brought it to 235 Ω. Four times the gate area on G rang 4.6 mV at ss until the
  buffer ran 32 µA. The loop bench's ``uic`` start then kicked PB to 1.16 V, and the 2 µA reference
  could not pull the larger PB gate back within the 1.6 ns hold, so the lock run collapsed. A 16 µA
  reference fixed that but model_error reached 21.6 %, and the variant that passed the loop (an
  8-fin buffer) stalled at the ss operating point at code 31. The netlist went back to the
  two-instance sense leg.
- **Wider code range in the 16-instance design.** A 192-fin bank left off (codes 8 and 12) failed
  gmin and source stepping and fell back to a 5 to 7 minute transient operating point. The wider
  range went in on the two-instance sense leg, where its operating points converge.

- **Null deck stopped at IBV.** With a nominal diode on the shared IBV, one seed's deck at ff and
  LCODE 0 stopped with 'trouble with node ibv'. The vcm bench's null deck copies IBV from the diode
  through an ideal buffer.
- **Single null points failed at ff.** Two of one seed's LCODE points at ff failed in every form
  without shunts. They are solved again with rshunt at 1e9, and the shunts' current at VX (+87 nA),
  measured at two neighbouring points that solved both ways, is taken out.
- **A reset undid the alters.** A fallback form that reset the circuit after each point's alters
  printed the first point's current at every point. The bench's own check, one point solved
  against the sum of the two cells' rows, caught it (+377 nA against -341 nA), and the deck no
  longer resets.
- **Transient operating point on failed points.** ngspice spent about 45 s on each failed point
  before it gave up. After the first point the deck turns it off, which cut one seed's deck from
  145 s to 48 s with the same currents.

- **Stacked mirrors at ff and -40 °C.** Unmerged decks of the stacked-mirror multipliers, with
  many identical one-fin instances at tiny currents, found no operating point at ff and -40 °C
  (over 10 CPU-minutes for one point), while the merged deck of the same circuit solved in 3 s. The
  vcm bench does not merge its nominal decks yet, and seeded decks cannot merge.
- **Common-gate gain set by its drain voltage.** In the fifth sizing attempt NM1's gm/gds was 26
  at 0.14 V of Vds at ss, and a longer device changed it little. A self-cascode and a lower Y raised
  the sense loop's gain from 25 to 80 and the series resistance fell from 660 to 194 Ω, but VX then
  took 13.8 ns to settle after a pump pulse with a +66.8 % step error, and neither a larger CY nor
  a smaller one cured it, so the attempt is not in the design.

Ring and bias
-------------

- **No operating point.** Ring and phase buffers do not converge in a DC solution, and neither
  does the whole top. Every run with the ring starts from zero (``uic``) with START asserted. The
  loop bench's runs on the whole top start from the operating point of detector, pump, filter,
  multiplier and bias alone.
- **START too weak.** Two-fin START devices lost to the stage they held, so P0 sat at 0.2 V. The
  START devices have four fins.
- **Ring too slow when starved hard.** Starving at half the IRING diode gave 1 to 2 GHz. The
  starving devices run at 10:16 of the diode and the band loads use l = 40n.
- **VREF pulled by the VMID load.** VREF shared the VMID divider, so the load on VMID added a 5 ns
  tail to the ring current. Each has its own divider.
- **Gate current stalls the step at ff.** At ff a 2 ps step stopped just after START fell. The
  same deck passes with ``igcmod=0``, so the kit's gate-current model is the cause. A ring bench
  run that fails this way is repeated at 1 ps.
- **Band switch stalls at ff and -40 °C.** In the ring bench's stuck-start run one band switch
  stopped the step even at 1 ps and with slower band edges. The run is repeated with its segments
  in reverse order, which switches the bands from other states.
- **START node rang.** A 200 Ω source on START had a time constant far under the step, so trap
  rang on it until the step collapsed. START is now driven straight from its source.
- **Divider load not in the ring bench.** The ring bench had no div2 on P0 and no wire on P0 to P7,
  so its curve read 2 to 5 % fast and the lock band moved from 10 to 9 once they were added. P1 to
  P7 now carry copies of div2's clock input, and the ring and ringmm benches carry the top's loads.
- **First bias rework not taken.** A bias with a filtered fixed share (40 µs), a threshold-step
  VREF, a threshold-copy V-to-I and 40-instance starving devices met the bias's noise, Kv and IREF
  aims, but the ring moved 8 % over temperature at ss, so the temperature ramp lost lock, one seed
  ran -30 % off frequency under mismatch, and the ring bench stalled at ff. The V-to-I had lost the
  slvt threshold's hot compensation. The bias now in the design keeps the plain slvt V-to-I.
- **Threshold-step VREF followed VDD.** The follower's current came from a resistor, so VREF moved
  0.224 to 0.240 V with supply and temperature. An NMOS sink mirror now sets it.
- **V/R amplifier offset.** The old amplifier's offset reached 7 to 22 mV hot, from low gain and
  unequal output and load-diode voltages that grow with VDD, and IREF reached +11 %. Longer devices
  did not help. The self-biased threshold-step loop replaced it.
- **Filter capacitor to VDD.** The ring did not start in the ring bench, because the filtered gate
  rose with the VDD ramp under ``uic`` and turned the fixed share off. The capacitor goes to VSS.
- **Noise floor of the filtered bias.** The RC filter alone reached about -75 dBc/Hz, because the
  ring reference diode and the fixed share's output devices set the floor. Running them at 8 times
  the ring's unit current gave -83.4 dBc/Hz, and 12 times with l = 80n output devices -86.4.
- **Reference off at DC.** The self-biased reference failed one deck in 63 to 180 in stress runs of
  its operating point. A 4 MΩ trickle into the sram diode removes the off state, and the cp and
  blocks decks allow more Newton steps (itl1 500, itl2 200).
- **Longer inverters.** Inverters of l = 40n gave fmax 3.48 GHz at ss and 125 °C, and 3.79 GHz with
  1.5 times the current, against 4.6 GHz. They are not in the design (ring_inverters, pending).

Detector and lock window
------------------------

- **Delay line spread.** A plain inverter delay made τw 1.6 times longer at ss than at ff. Delay
  stages loaded by long-channel slvt gates and rvt inverters on the data path cut the spread to
  1.23, so τw is 65 to 79 ps over the corners.
- **Missed decisions at ff.** The 37 ps reset pulse shrank to 5 ps in the delay stages and never
  clocked the flops. The first-edge signal is now held until the sample clock rises.
- **τw differed with the sign of the error.** UP rose later than DN because it drives PMOS gates.
  A larger UP driver brought the difference from 8.6 ps to 1.3 ps or less.
- **No zero-threshold decision within ±16 ps.** In the first build of EARLY0 and LATE0 the data
  was taken after two inversions while the master's NMOS pass gate closed on the other line's first
  inversion, so neither flip-flop was set anywhere in ±16 ps at tt. The data is now taken after one
  inversion, the pass gate closes on the third stage, and a doubled second stage brings the close
  to the data's arrival: a dead band of about 2 ps.
- **Decision hung on the previous cycle.** With the slave driven straight from the master's node,
  a master sampling near its setup time was pulled by the slave's last state, and the result at a
  given skew changed with the order of the sweep. An inverter now parts master and slave.
- **Seeded detector runs failed at time zero.** The deck's .ic named the latches hierarchically
  (xpfd.xup.x) while a flattened seeded netlist names them xpfd.xup_x. The deck uses the flattened
  names when it is given a netlist.
- **Nominal threshold refused.** At 0.1 ps spacing the decision near an edge came out either way,
  and the bench's strict order check rejected the nominal part. The search stops at 0.3 ps
  brackets and accepts a turn-over within 0.5 ps.

Dividers
--------

- **Stray counter states.** The plain inverted-feedback counter had stray cycles at /8 and /9. An
  extra term in the feedback gate brings every state into the main cycle within six clocks.
- **No operating point.** div2 with divn has no DC solution for three of the four codes, so its
  benches ramp the supplies and start from zero.

Calibration ramp and comparator
-------------------------------

- **VR 8 % low.** A one-fin enable switch dropped 60 mV and pushed the IREF mirror into triode.
  The enable switches now carry 4.5 µA a fin.
- **Ramp capacitors unequal by 0.6 %.** Overlapping steering shared charge between them. A
  break-before-make stage separates the two.
- **Kickback.** The StrongARM kicked 14 mV into VRAMP through its hold switch while VR had 50 fF
  on the node. VR got the same source impedance as VRAMP.
- **Ramp off 1/n at ss.** One shared cascode matched the banks only at n = 20. A cascode a bank
  group fixed most of it, and about one code of error remains at ss.
- **d_cosim's default delay.** d_cosim delays its outputs by 1 ns unless told otherwise, so
  CMPCLK rose after VRAMP was released and every search ended at code 2 or 3. The model and the
  bridges now have a 1 ps delay.
- **Ramp off while the replica was searched.** calramp powered down with CALSEL low, but the logic
  searches the replica bank and runs the tracker with CALSEL low. The ramp now always runs.
- **No operating point for two seeds at ss and -40 °C.** The calibration runs now start from zero
  (``uic``). VR settles in 8 ns, and the first decision that counts comes at 17 ns.
- **Calibration trims the wrong multiplier (open).** The vcm's sense share has no route into
  calramp, so both searches trim the replica bank. Under mismatch the loop's own n is 8 to 47 %
  above the replica's and R1·C1 reads +43 to +77 % after trim.

- **Timestep too small at a larger step.** With a largest step of 8 to 20 ps the cal deck stopped
  within 14 ps of power-on or 13 ps into a REF edge, with or without the logic, with an ideal REF,
  and with gear, more iterations or tighter tolerances. A Newton failure near a sharp edge was
  never recovered by shorter steps there. The bench now bounds the step to 2 ps from 20 ps before
  to 250 ps after each source edge and lets it grow to 100 ps between, through a small Verilog-A
  device that calls ``$bound_step``. The 20 ps lead matters, because without it one seed at tt and
  125 °C ended a code apart from a fixed-step run.
- **4 ps after the edges collapsed at ff.** At ff and -40 °C the nominal run stopped 32 ps after a
  source edge while the comparator fired, and one seed's decision at code 31 (4.1 mV input) read
  the other way. With 2 ps after the edges, as the fixed 1 ps and 2 ps runs read, neither happens.

- **Replica and multiplier on different code maps.** The replica's wider range alone read +10 % at
  ss and -9 % at ff, because the search trims the replica while R1·C1 is read on the multiplier.
  The vcm and the replica now share n = 10.5 + 0.75·code.
- **VR centred one code low at ff.** With RVR2 at 144 Ω the fast corner at -40 °C sat 0.2 code from a
  boundary and ended at -4.71 %. RVR2 is 132 Ω, which centres the nominal part between the
  temperature ends.
- **Sense route oscillated.** Taking Ca off S for a route of the sense share into calramp left the
  sense loop unstable (0.22 to 0.73 V). A 2 pF capacitor at S steadied it, but under mismatch the
  route read 4 to 16 % low or erratic, so the route is not built.

- **Comparator clock from the logic.** CMPCLK was the logic's inverted REF gated by its enable,
  so the ramp's hold window after REF fell depended on the logic's clock tree, and nothing carried
  it into the flow. calramp now gates its own buffered REF with CMPEN from the logic.
- **Logic lost in a path with capitals.** ngspice lowercases d_cosim's sim_args, so vvp could not
  open the image, d_cosim ran on with stuck outputs, and one run hung. The image now sits in the
  run folder under a lowercase name, the path is checked first, and ngspice is stopped at vvp's
  first complaint.
- **Adapter bits out of order.** The first adapter for the whole logic put MULT on the bit that the
  deck reads as CMPEN, so the comparator never fired. The adapter follows the bench's output list,
  and a run whose MULT rises before DONE fails.
- **8 ps steps at idle edges collapsed at ff and -40 °C.** The bench keeps 4 ps there.
- **Longer hold window stopped the bench.** RDLY of 30 kΩ moved the decisions at slow transistors
  with fast passives from 14 ps to 53 ps ahead of the release, but the release then fell after the
  step bound's fine span, and a seeded run at ss and -40 °C collapsed there in both its tries.
  RDLY is back at 20 kΩ, and the crossing's margin is listed (corners_crossings).

Bench infrastructure
--------------------

- **Quoted errors voided a bench run.** The seeds bench logged each fallback of the DAC deck with
  the failed run's ngspice messages, and sign-off voids a run whose log holds an ngspice error, so
  the seeds bench at ff gave no figures although it ended well. The fallback now names the failed
  run's log instead.

- **One DAC copy per code.** A deck with one leak DAC copy per code in one DC sweep ran over 10
  CPU-minutes at tt without finishing, while one copy solves in under a second. The DAC is run as
  one copy with its codes set by an alter loop.
- **Seeded operating points at -40 °C.** The seeds bench's DAC and multiplier decks stopped with
  'trouble with node ibv' on some seeds at tt and ss at -40 °C. The DAC deck runs with its diode on
  IBV first and behind a buffer when that fails; the multiplier deck failed in both forms on one
  seed, so the null's seeded runs are made at each corner's own temperature only.

- **Shared start-up file.** Parallel runs rewrote the same ``.spiceinit``, and one run read it half
  written and lost the OSDI model. The file is now written once, whole, and only when it differs.
- **One model evaluation a copy.** The cells repeat identical unit transistors rather than give
  ``m``, as mismatch needs, and each copy costs a model evaluation. The ring, blocks and loop
  benches now merge identical parallel transistors of a nominal deck into one instance with ``m``,
  which the OSDI model takes exactly (the same time points, edges within 0.001 ps). A seeded deck
  has no identical copies, so nothing merges there.
- **No operating point with every block behavioural.** With every block but the lock window
  behavioural, the operating point of run (a) started from a singular matrix at a floating thermal
  node of the lock window, gmin and source stepping both failed, and ngspice stopped with
  "timestep too small". The ring's phase integrator is held at DC only by its ``.ic``, which leaves
  Newton little room. With any one block on transistors the point was found. When every block is
  behavioural, run (a) now starts from its initial conditions (``uic``), which agreed within
  0.85 ps with a run that found the point without KLU.
- **Behavioural multiplier pulled VX down at the start.** The hand deck
  ``benches/loop_behavioural.sp`` starts under ``uic`` with MULT high, and the multiplier's
  switched share started at 0 V. It shared its charge with VX, which fell to 20 mV, and the loop
  never locked. The share now starts at VX.
- **Spare start-up files raced.** On a fresh build folder two threads of one process wrote the
  same spare ``.spiceinit``, and ``make cp`` failed. The thread id is part of the file's name.
- **Ring runs collapsed at ss.** At ss a 2 ps ring run collapsed at a VCTRL step, blamed first on
  START and then on BAND4. These ideal sources drive gates only, and ngspice's convergence test on
  their tiny currents failed. Each control source now has a 1 kΩ bleed to a -0.5 V rail, which
  moves no node of the ring.
- **Ring start at ff and -40 °C.** Every 2 ps run collapses within 0.3 ns of START falling, with
  Newton diverging to 14 V on a sampler load's output. No tolerance, gear, KLU or bleed helped, and
  1.75 ps also fails. The ring bench retries at 1.5 ps, which runs.

Control logic and model
-----------------------

- **Writes lost after reset.** Register writes right after reset release were dropped while the
  two-flop reset synchroniser still held the registers. The logic bench waits three cycles after
  release.
- **Model and logic disagreed by a code.** The model placed VR half a code low and kept the last
  code that read high, while calramp places VR half a code high and the logic ends on the first
  code that reads low. On the model the logic landed one code high. The model now follows calramp
  and the logic.
- **Tracker toggled in the model.** A single test at the present code only confirms it, so NCODE
  swung between two codes. The model's tracker alternates a test at the present code with one a
  code down, and the logic probes two codes in each frame.
- **FB counts doubled in the model.** One FB edge search left out the divide ratio. It now divides
  there too.
- **Band override acted at once.** A write to address 1 reached BAND on the next edge with LOCK and
  MULT held, and clearing it fell back to the reset band 16 with no search, which cannot reach
  4 GHz at tt and ss. Every write to address 1 now restarts the sequence as a DIV write does, and
  every logic bench case fails if BAND moves while LOCK is held.
- **START and RSTN stuck after start-up.** The sequencer compared ``init_cycle + 1`` in three bits,
  which wrapped to 0 on the last start-up cycle, so START went high again and RSTN low for the
  rest of the run. The model ignores both and the loop bench drives them from its own sources, so
  no bench saw it. The count is now compared before its increment, and the logic bench checks that
  START is low and RSTN high while the pump is on.
- **Ramp lost lock with the bias rework.** With the reworked bias the ring at ss ran 8 % slower at
  125 °C than at -40 °C, so band 7, chosen cold, could not reach 4 GHz hot within 0.55 V. The rework
  is not in the design.
- **Seeded leak runs too slow.** With the seeded bias in the multiplier's leak deck each
  operating point took about 7 s. The blocks bench now reads the seed's IBV current through a
  nominal copy of the mirror device, feeds it into a nominal diode, and adds the bank legs up from
  the one-bit codes.
- **Seeded DAC codes did not add.** A seeded leak DAC's units added to within 3.3 % at LCODE 15
  only, so the bench's own check failed. Every one of the 31 codes is simulated.
- **DAC operating point at ff and -40 °C.** One seed's run ended in 'trouble with node ibv'. The
  deck starts IBV at 0.3 V.
- **Null settling misread.** Taking one return of the code as settled reported +18 ps for one seed
  at ss that went on to settle at 4.3 ps, and a code cycling over three values read as never
  settling. The model calls the servo settled when its code repeats with a period of one, two or
  four frames.
- **First frame after lock.** The first frame still carries the drift from the acquisition offset
  and can step LCODE the wrong way (one seed at ss went 0, -1, then up to 1 and 2). The servo
  recovers in the next frames, and the settling test above waits for it.
- **Leak DAC's operating point at -40 °C.** A second sizing of leakdac (a 16-instance IBV mirror,
  32-unit output mirrors and output stages parked at code 0) matched its steps better, but at
  -40 °C some codes' operating points failed or crawled: the seeds bench spent 3 to 4 CPU-minutes
  on one seed's DAC deck at ff and -40 °C, and its own DC bench needed rshunt at 1e9. The first
  sizing, which converged at every corner's own temperature in the seeds bench, is the one in
  the design.
- **Every lock started a pursuit.** A first lock rule for an offset past the window pursued the
  offset on every lock and ended after 16 in-window cycles. It still dropped tt seed 3, whose
  narrow-mode offset builds over R1·C1 and left the window 126 cycles after the hold, and it could
  hide a phase hit on a good part, because a noiseless frame count is one-sided. Only a loss on the
  servo's side now arms a pursuit, and in-window cycles end it only after it has excused one.
- **Model hold one cycle long.** The model's lock hold ignored 256 cycles after LOCK rose and the
  logic's 255, found by running the RTL against the model on random stimulus. The model's hold now
  ends on the 256th cycle after MULT rises, and a test compares the two cycle for cycle.
