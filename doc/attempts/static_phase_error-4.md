# static_phase_error, attempt 4

The loop at ss_hot and 200 MHz held -190 ps from both starts, with a down pulse of 532 ps against an up pulse of
357 ps, so a steady current charged vlf and vctrl between the pulses. The idle current bench holds vctrl at 0.5
to 1.3 V with every block that touches vlf or vctrl in its fine-lock state (filter connected, DAC off, pump on
with no pulses) and reads the current that each block puts into the node (schematic, `ngspice -b` on
bench/blocks/idle_leak.sp with the corner's model includes):

| Corner | Line | Pump | Filter | DAC, lvt second rank | DAC, standard-vt second rank |
|---|---|---|---|---|---|
| tt | 0 nA | 0.002 nA | 0.002 nA | 37.1 nA | 0.07 nA |
| ss_hot | 0 nA | 0.08 nA | 0.02 nA | 592 nA | 4.2 nA |
| ff_cold | 0 nA | 0.003 nA | 0.002 nA | 4.3 nA | 0.01 nA |

In fine lock the DAC string is off and floats at vdd, so the four pfets of the second rank sit at zero gate drive
with vdd on the string side and vctrl on the other. As lvt devices they leaked 0.43 uA into vctrl at 0.9 V at
ss_hot, which over a 5 ns period is the charge of the 175 ps difference of the pulses at the pump current there.
Removing the pfets from the deck removed the current, and removing the nfets changed nothing. At the ss_hot
lock point of 200 MHz (vctrl about 0.57 V, code 7) the leak is 0.57 uA and the up current 16.3 uA, so 5 ns of
leak needs 175 ps more down pulse than up pulse, the whole difference seen in the loop. A transient of the
detector and the pump alone there (equal pulses at 200 MHz, vlf held at 0.57 V) leaves only -0.002 fC a cycle. The pfets became
standard vt at the same size (pfet_01v8, 12/0.35). What is left at ss_hot is 4 nA from the buffers' output
switches onto vlf, worth about 2 ps at 200 MHz.

Runs (schematic):

| Run | lvt second rank | Standard-vt second rank |
|---|---|---|
| loop, ss_hot, 200 MHz, landing / late start | -190 / -190 ps, stuck | settled in 12 / 12 cycles, static 15.4 / 8.2 ps |
| coarse, ss_hot, dac_settle_ns | 2.0 ns | 2.30 ns |

The loop run is `signoff sim signoff/ovalock.toml loop --corner ss_hot --at fref=2e8` (419 s, 12.05 CPU-minutes,
jitter 5.0 ps p-p, drift 0.98 ps a cycle, power 1.28 mW). The coarse bench kept its span of 1.719 to 5.812 ns
at ss_hot. The change was kept.

The errors at ff_cold do not come from this current, which is 4.3 nA there before the change. At ff_cold and
200 MHz (`signoff sim signoff/ovalock.toml loop --corner ff_cold --at fref=2e8`, with the change, 503 s, 14.29
CPU-minutes) both starts settle, in 5 and 9 cycles, at 58.0 and 65.2 ps, with vlf at 0.592 V, an up pulse of
about 265 ps and a down pulse of 210 ps. A transient of the detector and the pump alone at that point (equal
pulses at 200 MHz from one source, the pump's reference current from the line held at 0.592 V, scale code of code
4, vlf held at 0.592 V) leaves 0.62 fC of the down sign each cycle. Against the up current of 17.5 uA there, that
is 36 ps of the 55 ps pulse difference. The rest of the error at ff_cold is the pulses' own net charge at low
vlf and low pump current, which the earlier attempts on the pump did not remove.

Points rerun with the change (schematic, bench loop, `signoff sim signoff/ovalock.toml loop --corner C --at
fref=F`, worse start):

| Point | Settle | Static | Jitter p-p | Drift a cycle | Power | Spacing | Insertion | Run | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt, 200 MHz | 8 | 20.2 ps | 4.5 ps | 0.89 ps | 1.38 mW | 36.2 ps | 1.102 ns | 404 s | 11.4 min |
| tt, 400 MHz | 9 | 7.8 ps | 3.6 ps | 0.69 ps | 2.74 mW | 13.0 ps | 0.732 ns | 293 s | 8.6 min |
| ss_hot, 200 MHz | 12 | 15.4 ps | 5.0 ps | 0.98 ps | 1.28 mW | 43.0 ps | 1.204 ns | 419 s | 12.1 min |
| ff_cold, 200 MHz | 9 | 65.2 ps | 4.6 ps | 0.92 ps | 1.50 mW | 51.3 ps | 1.012 ns | 503 s | 14.3 min |

At tt and 200 MHz the error grew from the earlier 8.5 ps at most. The leak removed there was 37 nA, worth about
7 ps at that pump current in the up direction, so it had partly hidden the pulses' own net charge. This was not
checked further. The points at 300 MHz, at ss_hot and 400 MHz and at ff_cold and 400 MHz were not rerun.
