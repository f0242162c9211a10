# static_phase_error, attempt 1

With the PFD comparing sense0 with sense16 and the pump of the first loop, the loop at ff_cold and 200 MHz held
92 ps from both starts and never settled within 80 ps (schematic, `signoff sim signoff/ovalock.toml loop
--corner ff_cold --at fref=2e8`). In lock the up pulse was 294 ps wide and the down pulse 210 ps, so equal pulses
leave a net charge of the down sign, about 84 ps of the pump current. Bench pump_match on the same netlist, with
10 uA of line current at scale code 2, gave -20.5, -17.2 and +7.3 ps at vlf 0.4, 0.9 and 1.4 V at ff_cold and
+14.5, +11.4 and -17.7 ps at ss_hot (schematic).

The attempt replaced the replica branch, whose switches were held closed, by a copy of the whole steering branch
whose switches close on the overlap of up and dn, so that they inject what the main switches inject at lock. The
replica node was tied to the idle node through 10 kOhm, so that the amplifier nulls the replica's average current
through vbn, and the Miller capacitor became 0.1 pF from vbn to ground. While the pump is off the replica switches
stayed closed to keep vbn ready for fine lock.

pump_match judged it (schematic, with the DC test changed to hold up and dn together):

| Corner | Mismatch, worst over vlf and scale codes | Net charge of equal pulses at 0.4 / 0.9 / 1.4 V |
|---|---|---|
| tt | 13.0 % | not reached |
| ss_hot | 11.7 % | -108.9 / +2.5 / +24.9 ps |

The offsets of the amplifier and the idle buffer appear across the 10 kOhm as about 1.5 uA of replica current,
which the loop copies into the main branch. A larger resistor lowers that current but puts the replica loop's
second pole below its crossover while the pump is off, when the replica conducts all the time. The change was
not kept.
