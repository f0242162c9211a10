# Design failures

Each entry gives what was seen, its cause and the fix. Figures are from schematic runs at the corner named.

## Delay line and bias

- **Bias reference stuck at 52 uA.** nbias sat at 1.05 V with the degenerated device in triode. res_high_po is
  about 320 ohm per square, not 2 kohm, so the degeneration came out at 2 kohm. Fixed with a 0.35 x 8.6 um
  resistor (about 10 uA at tt).
- **Line curve crowded into 0.6 to 1.0 V.** The first tt curve ran from 12.8 to 1.9 ns over only 0.4 V and sat
  on the floor current below 0.55 V. The V-to-I used a regular nfet with 3.9 kohm of degeneration, so it was
  square-law with a 0.5 V threshold. Fixed with an lvt device and more degeneration, which spreads the curve
  over 0.45 to 1.4 V.
- **Trim too weak at the fast end.** With the lvt bias, trim 7 lengthened the ss_hot line by only 1.21 at
  vctrl 1.4 V for a current ratio of 1.67, because half the stage delay is not current-limited there. The trim
  legs now switch off half the mirror (a current ratio of 2), which gives 1.32.
- **Phase buffer forms drift apart over corners.** The pass-gate form (even taps) and the tristate form (odd
  taps) matched within 3 ps at tt but 31 ps at ss_hot, because one path is carried by the sense nfet and the
  other by the sense pfet. A stronger sense nfet (0.6 um) cut the drift to 11 ps at ss_hot and ff_cold. This is
  still open against the spacing budget.
- **Alternating phase spacing in the loop.** The tt 400 MHz loop run showed adjacent spacings alternating by
  about +31 and -31 ps, and the pair ph[0] to ph[1] off by 86 ps. The alternation is the difference between a
  stage's rising and falling delay. The extra error on ph[0] came from sense16, which drove the PFD's fb input
  that no other sense node carried. Every other sense node now carries an equal pair of gates in the top
  netlist. The rise and fall balance of the stage is still open.

- **Phase spacing over 20 mismatch samples.** With the stages balanced at ss_hot and 400 MHz the nominal line's
  worst spacing is 5.35 ps, but every one of the 20 samples of the line bench was outside 20 ps (21.1 to 61.7 ps).
  The first-cut buffers were slow (about 400 ps at ss_hot) and their spread set the figure; wider buffers cut it
  to 4 to 7 ps a buffer. The PFD then turned out to hold the falling-edge chain while ph[0] follows the rising
  one (finding L1), and the buffer forms move by about 10 ps between samples because each form carries a
  different mix of nmos and pmos transitions. Three attempts are in doc/attempts, and the row stays open.
- **Rise and fall balance across corners.** Setting the pmos starving current to 1.4 times the nmos current
  balanced the stage at ss_hot (rise minus fall -1.4 ps at 400 MHz), but the same line gives 24 to 26 ps at tt and
  43 to 66 ps at ff_cold, and ss at 27 C gives +12 ps against -24 ps at 125 C. The slow tap edge meets each switch
  at its threshold, so the balance follows the nmos and pmos thresholds, which no sizing holds together. Open.
- **Sense wire on two nodes only.** The top netlist carried a 3 fF wire estimate on sense0 and sense16 alone,
  which slowed the buffer on tap 16 and made ph[0] late (nominal spacing 20.0 ps against 5.35 ps at ss_hot).
  Every sense node now carries it.

## Delay line layout

Layout failures come from `signoff run signoff/delay_line.toml` on the drawn line.

- **li.3 in both decks.** Separate li pads on the vbn and vbp gate contacts came within 0.15 um of the vn link
  and the ntap li. The bias line already covers the contact, so the pads were dropped and the vn link moved up.
- **m1.2 in both decks.** The input gate's met1 pad stuck out 0.03 um past its strap and left a notch. The strap
  is now as wide as the pad.
- **via.5a in both decks.** The dummy load's via had only 0.055 and 0.07 um of met1 around it. One axis now has
  0.085 um.
- **diff/tap.8 and diff/tap.10 in Magic.** The row's nwell stopped at the first and last stage edges. The well
  now runs 0.4 and 0.3 um past the row's ends.
- **licon.9 and psdm.5a in Magic only.** A poly contact needs 0.235 um to P+ diffusion, which the KLayout deck
  does not check. The starving pfet's gate contact and the vbn contacts were 0.19 um away, so the vbp line and
  ntap moved up and the ptap row moved down by 0.05 um.
- **psd.5a in neither deck.** The starving pfet's diffusion starts on the stage's left edge, and so did the
  stage's psdm, so the pre-stage's diffusion had no psdm beyond it. The kit's KLayout deck has no implant
  enclosure rule and Magic did not report it; a review's KLayout check did. The stage's psdm and nsdm now start
  0.125 um left of the stage, and `layout/implants.drc` checks the implant enclosures (`make layout-rules`).
- **Wire estimates against LVS.** The schematic's estimated wire capacitors are ideal elements, which fail LVS.
  They were removed from the schematic once the drawn line matched, and the extracted capacitance replaces them.
- **No resistor generator import.** Magic's generator for res_high_po has no import routine. The resistor is drawn
  from the kit's layers with the geometry of Magic's 0.35 um generator, which LVS reads as res_high_po_0p35 of
  length 7 um, matched to the schematic's w=0.35 l=7.

## Phase detector and charge pump

- **Replica amplifier could not reach vbn.** A plain complementary OTA with both pairs' outputs tied put the n
  pair's drain below its source at vlf = 1.4 V. Both pairs now fold into diode loads, so the output level is
  free of the input common mode.
- **Replica loop compensation.** A capacitor to ground on vbn would have needed hundreds of pF at a loop gain
  of about 80 dB. A 0.2 pF Miller capacitor between vbn and the replica node, with a 2.5 uA amplifier tail,
  keeps the right-half-plane zero above the crossover.
- **Net charge from equal pulses.** At 400 MHz and zero phase error the pump left -56 ps of charge at
  vlf = 0.9 V (tt). The down pair broke before make, so its source node fell by 0.24 V and vlf recharged it.
  Each idle switch is now driven from its own vlf switch gate through an inverter. Near the rails both switches
  of a pair were then off at the gate crossing (-46 and +45 ps at 0.4 and 1.4 V), which skewed idle inverters,
  half-size dummies and a wider up switch fixed (+0.5, -1.9 and +3.2 ps at tt). The skew does not hold at
  ff_cold (-33 ps at 0.9 V), which stays open.
- **Bench run time.** The first PFD start bench saved every node at a 2 ps step and ran past 10 minutes with
  1.7 GB. It now saves only the measured nets with a 10 ps maximum step.

- **Coarse DAC leaking onto vctrl at ss_hot.** The loop held -190 ps at ss_hot and 200 MHz with the down pulse
  175 ps longer than the up pulse. In fine lock the string's foot is off and the string floats at vdd, which left
  the four lvt pfets of the DAC's second rank onto vctrl with no gate drive and vdd on one side. They leaked
  0.43 uA at 0.9 V (592 nA worst over 0.5 to 1.3 V, bench idle_leak). Standard-vt pfets of the same size leak
  4.2 nA, and the point now settles in 12 cycles at 15.4 ps (bench loop, ss_hot, 200 MHz).
- **Static error at ff_cold and 200 MHz.** The loop holds 58 to 65 ps, inside the 80 ps limit but far over the
  5 ps budget. The detector and pump alone at that lock point leave 0.62 fC of down charge a cycle, 36 ps of the
  55 ps pulse difference against a 17.5 uA up current. A replica with a 10 kohm, a pulsed replica with a trim
  integrator, and wider sources were tried (doc/attempts), and only the wider sources were kept. Open.
- **Range detector read 0.6 periods as under.** A three-stage clock buffer from sense0 to the samplers delayed
  sampling enough that prd_window read a line of 0.6 periods as under. One inverter of 1/2 um drives the samplers
  now, and every other sense node carries a dummy of its size.

## Coarse path

- **String and mux too slow onto vctrl.** Two ranks of regular-Vt gates and S_dac reached 3.5 kohm per gate near
  1.0 V, and the string was 6 kohm, so a code step took 7 ns to settle at tt. lvt gates, a second rank that is
  also S_dac, and a 4 kohm string bring a single step to 2.4 ns at tt and 3.2 ns at ss_hot.
- **Buffer stalled below its target.** The nfet-input buffer stopped at 1.15 V for a 1.4 V level because the
  pair left saturation under a regular pfet mirror. lvt loads fixed it, and a pfet-input buffer covers codes 0
  to 3, below the nfet pair's common-mode range.
- **Output switch kick.** Closing the buffer's output switch onto vlf pulled the first stage below ground
  through the Miller capacitor, so the output slewed the wrong way for 10 to 20 ns. The switch now closes about
  5 ns after the buffer is enabled.
- **DAC levels track the supply.** The string runs from vdd to vss, so level 15 rose from 1.40 V at tt to 1.47 V
  at ff_cold. The top level is now 1.33 V at tt.
- **Level clear of the range detector.** The logic holds detector_clear high for a whole logic clock, and a
  level clear kept valid low through the capture that decides the dwell, which counts as over. The detector
  now clears on a 0.5 ns pulse from the rising edge of detector_clear.
- **Range verdict from a filling line.** The output register could capture a snapshot taken before the first
  fresh edge had left tap 16, which read under at 1.3 periods. valid is now retaken on the samplers' own clock,
  so it rises with the first snapshot of a full line.
- **Window edges moved by the sense stage.** The samplers read the taps through the phase buffers' sense stages
  and take their clock straight from the gate replica, so the over edge fell near 1.25 periods at tt and
  400 MHz. ref_prd now passes a copy of the sense stage and an inverter. The cold start then read in at 0.56
  periods, which points to an overshoot of about 25 ps (estimated from the tap-14 edge, not measured), so the
  edges still need trimming.
- **PFD start mask hid four edges.** pd_mask is a logic output, so it can change only every four reference
  cycles, while the PFD must miss exactly one reference edge after the line reopens. clock_input now retimes
  line_gate and pd_mask on the reference's falling edge and passes ref_pd edges from the second falling edge
  after the reopening.

- **Static error from the PFD's reference path.** With ref_pd through a hand-drawn copy of the sense stage, the
  line locked 61 ps long at tt and 400 MHz, because the copy had a weaker nfet and a series mask pfet. ref_pd now
  goes through a real phase buffer in the top netlist, and the PFD inputs agree within 5 ps. The line still runs
  55 to 75 ps short, because the buffer on tap 16 sees the slow edge of a starved stage and the one on the
  reference a fast gate. A replica starved stage on the reference path is the planned fix.

- **String and mux still slow at ss_hot.** A one-code step took 3.05 ns to settle at ss_hot with the coarse
  bench's real vctrl load. Select drivers at four times the size and a string of about 2 kohm bring it to 2.3 ns
  (with the standard-vt second rank). The string draws 914 uA during the search at tt, and it is off in fine lock.
- **Charge buffer out at code 7.** With the real bias reference the pfet-input buffer settles 203 mV off its level
  at tt (84 mV at ss_hot), against 7 mV with ideal bias sources. Its output sits near vdd when the delayed switch
  closes, which points at the enable switches on the source side of the bias current sources kicking the shared
  bias lines (not confirmed). Open.
- **Window's lower edge under its design value.** Clocked from sense0, the detector reads in from 0.541 to 0.587
  periods (coarse bench), under the design edge of 0.571 at tt and ff_cold. No code is misclassified, but the
  guard band there is under one stage. Open.

## Control logic and co-simulation

- **Every clk_q edge counted twice.** With in_low below in_high, the adc_bridge passed an unknown level while
  the clock ramped, and Verilog takes both 0 to x and x to 1 as rising edges. The bridges now use equal
  thresholds at half the supply.
- **Plusargs rejected.** ngspice reads an equals sign inside a d_cosim sim_args string as a parameter, so the
  plusargs use a colon (+code:9).
- **Behavioural stage lost its initial condition.** The rail clamp used max(..., 0), which left no conductance
  at a rail, so .ic was lost and the operating point failed. The clamp is now a tanh on both sides.
- **Behavioural delay moved in steps.** Each stage turned within 2 mV of input, less than one time step, so the
  delay snapped to time points. The stage now turns over 0.2 V of input.

- **Fine lock left on its first out verdict.** The sequencer left fine lock on any under or over verdict, so a
  start at 1.3 periods that the detector read as over at once went back to a relock and never locked. Only a held
  lock now ends on an out verdict, and the watchdog bounds the time before lock, as the architecture's lock
  detector does.

- **Cold start read over at code 15 at ss_hot (model).** S_lf closed onto an empty capacitor, so vctrl was still
  at 0.595 V at the check and the check read over, which ended in cal_fail at 400 MHz. The search now also runs the
  DAC buffer onto vlf, so vlf follows the code through wake and search.
- **Relock from a drained capacitor fell back to a full search (model).** At ss_hot and 400 MHz the charge brought
  vlf to 0.448 V of 1.11 V, the check read over twice, and the relock took 107 cycles. A precharge of CHARGE logic
  clocks now comes before every charge that follows a hold check or a check, and the same relock takes 84 cycles
  on the kept-code path.
- **Locked stayed high after the reference stopped.** clk_q stops with the reference, so the ref_ok synchroniser
  never saw ref_ok fall, and after a restart the sequencer stayed in fine lock with the pump on. The synchroniser is
  now cleared by ref_ok itself, and pump_on and locked are also gated by it.
- **Model stage kept a stale delay.** An edge on a stalled line kept the stage delay it had when it entered the
  stage. The model's stage now slews and is read again every 1 ns.
- **Unknown outputs missed by the reset check.** Icarus 13 returns a wrong $isunknown on a concatenation, so the
  logic bench takes an XOR reduction instead.
- **pump_on held low in the loop bench.** With pump_on gated by ref_ok, a sequencer placed before ref_ok had risen
  kept pump_on low for the whole run. The missing-edge detector now starts from an initial condition, so ref_ok is
  up at the first logic clock.

## Jitter estimate

- **Operating points by gmin stepping.** Every DC operating point of the jitter deck needs gmin stepping (about
  800 iterations, 4 s), and the first tt run spent its 10 minutes on 16 DAC levels and 15 probes. The bench now
  asks for a DAC level only when its search needs one, and takes the lock voltage and the delay gain from delays
  it has already measured.
- **Kick baseline drifting by 9 ps.** Two cycles after the operating point the line had not settled. The kicks
  now start after 5 warm-up cycles and one quiet cycle, with the missing-edge detector started idle as in the loop
  bench.
- **No bracket of the period at ss_hot and ff_cold.** The search stops at code 15 at ss_hot, and at ff_cold every
  measured delay was under a period. The bench steps down from the fastest measured voltage until it brackets the
  period.
- **.noise aborted.** ngspice stops a noise analysis whose input source has no AC value, so the control source
  carries `ac 1`.
- **Bias noise flat past its bandwidth.** Referring vbn and vbp to vctrl by a flat gain kept their noise past the
  nodes' bandwidth. The bench now uses each node's own output noise, scaled by the low-frequency gain.

## Logic flow

- **Flow bench over its time.** The first run took 558 CPU-seconds against 600, because Magic extracted every
  parasitic of the top cell for LVS (a 15 MB file, 4.5 minutes). LVS needs only the devices, so extraction of
  parasitics is off and Magic takes about 5 s.
- **Clock tree of large buffers.** The flow built the tree for 66 registers from nine clkbuf_16 (0.28 mW). Limiting
  the tree to clkbuf_2, clkbuf_4 and clkbuf_8 gives 0.214 mW.
- **Power of registers that never switch.** OpenSTA's default propagation gave the settings registers up to 0.74
  transitions a clock and the logic 1.45 mW. The bench sets 0.1 transitions a clock on every input and register
  output, and says so.
- **Routing in many passes.** Detailed routing began with 427 violations at 40% utilisation. At 30% with a placement
  density of 0.45 it needs four to five passes and about 145 s.
- **A failed flow step without its name.** The bench now names the make target that failed with its first error
  (for example `do-yosys-canonicalize: ERROR: Bad command`).

## Loop bench

- **Loop run too slow.** The first tt 400 MHz start took 11 minutes. An option of trtol=1 left over from a
  debug run forced small steps, and every node was saved. The deck now saves only the measured nets and keeps
  the default truncation tolerance. Loading the kit's models costs about 55 s for each ngspice process, so the
  DAC levels and the line delays now share one process.
- **Loop points ran past their time limit in CI.** With all nine points and both starts of each sharing 8 cores,
  the tt 200 MHz point ran past the bench's 45-minute limit, so lock_typical had no value there although the same
  point locks in 16 minutes alone. The limit is now 90 minutes, and a start whose error has stopped moving outside
  80 ps ends early, which shortens the ss_hot points that never settle.
- **Loop points still too slow for CI.** A profile of the landing start's schematic deck at tt and 400 MHz, cut to
  20 cycles and run alone (ngspice `rusage all`), gave 41 s of subcircuit expansion, 10 s of parsing and 127 s of transient analysis, 92 s of it in device
  evaluation. The expansion grows with the square of the kit devices in a deck (5 s for 500 nfets, 91 s for
  2000), because every kit transistor carries its own copy of the binned models, so one deck holding both starts
  would cost more than two. The interface to Icarus costs nothing measurable. KLU cut the transient to 97 s and
  device bypass to 88 s. The loop decks now use KLU, which gives the same figures to the printed digit (the
  bench's late start alone at tt and 300 MHz, schematic, 40.64 ps and 21.1 ps p-p either way) in 193 s instead
  of 285 s.
- **Device bypass moved the jitter figure.** With bypass as well as KLU, the same late start read 39.14 ps and
  25.09 ps p-p, and 27.17 ps p-p in the CI run of commit 6b37fd2, against 21.1 ps without it (schematic). A 4 ps shift is too much against
  a 25 ps limit and a static budget of 5 ps, so bypass stays off.
- **Runs that could no longer settle in time.** The ss_hot starts ran on to 76 cycles, although an error outside
  80 ps after cycle 60 already fails the lock rows. A start now ends there. The line probe also runs 4 reference
  cycles for each delay instead of 6, and finds the late start's voltage by false position on the log of the
  delay, in 3 steps at tt and 200 MHz instead of 7 bisections.
- **Jitter read from the settling tail.** The first figure of 70 ps peak to peak was the tail of the settling
  from 80 ps to zero. Static error and jitter are now taken over the last 8 of the 16 held cycles.
- **Bench decks slowed by gmin stepping.** signoff's start-up file sets ngbehavior=hsa, which makes every point of
  a DC sweep step gmin (about 25 s a sweep). The model bench sweeps by slow ramps and reads leakage by operating
  point instead.
- **Device bypass in the coarse bench.** Bypass saved a third of the run, but it gave wrong line delays and two
  misclassified codes at ff_cold and 200 MHz, so it is off there too.
- **Clock input bench one period late at ff_cold.** The retiming flop's start-up state can hide the first pulse, so
  the bench now measures the line input's delay from 45 ns.
- **Agreement of whole cycles.** The loop settles within 10% of a step in 4 to 7 cycles, so one cycle of difference
  is 14 to 25% of the count. The agree bench's figure sits at 14 to 20% (doc/attempts).
- **Solver tolerance was no lever in CI.** A relative tolerance of 2e-3 and KLU in the line bench cut single runs
  by a fifth to a quarter when the machine was lightly loaded, but CI's total fell only from 185 to 183
  CPU-minutes. CPU time grows with the number of simulations that share the machine (one coarse transient took
  26.0 CPU-seconds alone, 32.6 to 38.9 with eight copies at once and 38.4 to 40.6 with sixteen), and CI ran up to
  sixteen, with both starts of every loop point side by side. A CI run with the starts in turn and six bench runs
  at a time (commit 83d006d) took 52 minutes instead of 28 and no less CPU time, and the agree bench, which had not
  changed, took 21.5 CPU-minutes against 15 in the run before, so the CPU time of one run varies by a third with
  the machine's own state. Both changes were undone.

## CI time

Figures in this section come from single benches run with `signoff sim` on the working tree between commits
89f2890 and 10e2d82 (extracted line, other blocks schematic), unless a CI run is named.

- **Static error and jitter read from a ringing tail.** The full transistor loop took its static error and jitter
  from the first 6 cycles after settling whose error drifted less than 1 ps a cycle. At tt and 400 MHz the two
  starts read 9.6 and 4.3 ps with drifts of +0.92 and -1.00 ps a cycle, moving apart, while the run started in
  lock converged to -6.9 ps. The window caught the tail of the loop's ringing (finding P11). The loop bench now
  fits the geometric decay of a run started in lock and takes the static error from the fit's final value.
- **One dc sweep of the control node.** The model bench's replica, pump, leakage and DAC-level sweeps were merged
  into a single dc sweep of an index, with behavioural sources stepping the logic levels. Each jump of a logic
  level needed dynamic gmin stepping, about 400 times at tt, so the control deck ran for over 8 minutes where the
  ramps took about 3. The ramps were kept. The 16 DAC levels now come from one 128 ns transient that drives the
  code bits as a binary counter, 8 ns a code, instead of 16 operating points, and gave the same levels to the
  printed digit (1.3311 V at code 15 and 0.7367 V at code 7 at tt).
- **A line run that stopped on its first point.** At ss_hot tap 16 starts below mid-supply, so the first stop
  condition was met at time zero. ngspice then holds time as a one-point vector, which it treats as a scalar and
  will not index, and the model bench failed with no value. A run that stopped on its first point is now read
  whole.
- **A transient that ends short of its stop time.** ngspice ends a transient about 0.02 ps before its stop time,
  so the model bench's stall check never saw the end and looped. It now allows 1 ps and fails after 8 stops.
- **A paused transient that stops advancing.** The line bench's pause loop asked for more time from a transient
  that had ended. It now fails with the time at which the transient stopped.
- **Pulse charge and dc current at different pump scales.** The loop's fine-lock fit scaled the pump's dc rows at
  the landing code's scale by the charge of a longer pulse measured at scale 2, which gave a ratio of 0.69
  instead of 0.93 at tt and 400 MHz. The detector deck now runs at the code's scale.
- **Edges paired by count across a stepped transient.** In the coarse bench's stepped verdict run at 400 MHz a
  pulse was lost in the line while vctrl swept from code 0 to code 15, so tap 0 and tap 16 edges paired by count
  went one period off (code 15 at trim 2 read 1.575 periods). Each edge is now followed through taps 0, 4, 8, 12
  and 16, and a hop of a whole period is reported as a lost edge.
- **Slow codes unread in a 3-period dwell.** At 400 MHz no edge reached tap 16 within the read at codes 4 to 1,
  so they counted as misclassified. The time the edge has been under way is now kept as a lower bound on the
  delay, which confirms over once it passes the window's upper edge.
- **Fine-lock model in the agreement bench.** The agree bench was tried with the loop bench's fine-lock model,
  started from an empty line at one period plus 200 ps as the transistor run is. At tt and 300 MHz it settled in
  6 cycles against 8 on transistors (25%), because its static error (+11 ps, from the detector deck's net charge
  of 0.30 fC) is not the transistor loop's (-3 ps), and the count is taken within 10% of the step around each
  loop's own final value. The agree bench keeps the whole model stepped from lock.
- **Operating points of the jitter deck.** Every operating point of that deck failed direct Newton and fell back
  to gmin stepping, about 9 s each, and the unchanged bench passed its 20-minute time-out at tt on busy cores
  while still in its .noise runs. The deck now skips the direct try (option noopiter), which gave every node
  voltage within 1 uV at tt in 40% less time, and its line probes share one paused transient. Source stepping was
  faster still but flipped the clock input's and detector's flip-flops, so it is not used.
- **Several charge kicks in one wave.** Kicks placed on several stages of one wave gave sensitivities of up to
  600 ps/fC, because each kick moves every later edge of its wave. The jitter bench placed one kick per wave and
  cycle for a while; it now places kicks at least three nodes apart and reads each at the node before the next
  kick, less the shift of the earlier ones. Tap 16 shares a wave only with the latest reference kick, because
  read behind other kicks its ratio came out 0.75 instead of about 0.26 (jitter bench at tt, signoff sim while
  building commit c5c6c8b, extracted line).
- **A node shunt against the loop's hold.** A 10 Gohm shunt on every node cut each operating point of the jitter
  deck from about 10 s to 4 s, but it swamps the hold on vctrl and dropped the filter's share from 0.64 to 0.19 ps
  (jitter bench at tt, signoff sim while building commit c5c6c8b, extracted line).
  It is switched off for the vctrl .noise run. ngspice 45 also refuses .noise on KLU, so each .noise switches to
  the default solver and back.
- **Stop conditions outlive their transient.** A probe's `stop when` stayed active in the next analysis, which
  ended after a few cycles. Every analysis now starts after `delete all`. A PWL source altered while a transient
  is paused keeps its old values in ngspice 45, so every kick time is set before the transient starts.
- **A coarser step in the loop's held run.** A cap of a 100th of the period instead of a 200th moved the static
  error at tt and 400 MHz from -6.9 to -3.8 ps and the locked spacing by 2 ps, and saved only 5% of the run, so the
  cap stays (loop bench, signoff sim on a copy of commit cf0e534, extracted line). The line bench's cap of a 250th
  instead of a 500th moved the worst spacing of samples 1 and 6 at ss_hot by 0.13 ps at most and is used.
- **A narrower probe pulse in the coarse span run.** A pulse shorter than 2 ns shortened the slow codes' delays by
  up to 93 ps (coarse bench at tt, signoff sim, extracted line). The cause was not traced, so the pulse stays 2 ns
  wide.
- **A step cap of a 50th of the period in the coarse verdict run.** It moved code 15's delay by 0.015 periods,
  enough to move a verdict at a window edge, so the verdict run takes a 70th (coarse bench at tt, signoff sim,
  extracted line).
- **Trim probes inside the coarse sweep.** Probing full trim inside the span run's sweep, at its 50 ps step,
  read a short delay 1.8 to 3.6% long, more at trim 0 than at full trim, so the trim ratio at code 15 fell from
  1.306 to 1.285 at ff_hot (CI run of commit f2ee11b). Both trims are probed again from their own operating points.
- **A kick that leaves an extra edge.** A 1 fC kick on tap 16 during its falling edge left an extra rising
  crossing at ff_hot, and the delay-gain probe that followed the kicks in the same transient paired tap 16 with
  the wrong wave ("tap 16 edge precedes its tap 0 edge"). The gain probes now run before the baseline and the
  kicks (jitter bench at ff_hot, signoff sim while building commit b345df6, extracted line).
- **A search point read before the line's bias settled.** In the line bench, a point that runs on in the paused
  transient read an edge launched 0.35 periods after a 2.5 mV step of vctrl, which was still 0.35 ps off while
  the bias settled, so the search circled and repeated a voltage (sample 2 at ss_hot). The edge is now launched
  0.9 periods after the step. The same runs placed the figures' stop from the falling-edge target, but the rising
  chain is about 75 ps slower at ss_hot, so no complete phase cycle was seen (sample 1); the stop now follows the
  measured rising delay (line bench, signoff sim while building commit 3f9f937, extracted line).
- **A shorter start of the loop's held run.** Placing the sequencer one state later, where the line gate opens,
  let an edge that had passed the gate reach tap 16 at the divider's first clock, and the PFD's long down pulse
  took vctrl from 0.80 to 0.47 V (outside the band at cycle 4, tt and 400 MHz). With reset released 1.75 periods
  later the run held, but vctrl and the range detector had not settled, and at ss_hot and 400 MHz the static
  error moved by 1.5 ps, the jitter by 1.6 ps and the spacing by 1.3 ps, with 18 held cycles instead of 10. The
  held run keeps its 7-cycle start (loop bench, signoff sim on a working copy of commit 126af28, extracted line).
