# phase_spacing, attempt 1

The row holds the worst adjacent spacing error of ph[0..15] at ss_hot and 400 MHz to 20 ps over 20 mismatch
samples, with the line held at T + 5 ps and T − 5 ps. This attempt balanced the systematic terms only. The pmos
starving current was set to 1.4 times the nmos current, and the inverting buffer's pull-down was widened from
0.8 to 0.9 µm, which brought the nominal alternation at ss_hot to −0.5 ps (stage rise minus fall −4.8 ps,
buffer forms +2.1 ps). The phase buffers were the first cut (sense inverter 0.6/0.84 µm, output 1/2 µm).

| Run (schematic) | Figure |
|---|---|
| `signoff sim signoff/ovalock.toml line --corner ss_hot --samples 0` | 5.1 ps |
| `signoff sim signoff/ovalock.toml line --corner ss_hot -j 2` (stopped after 8 of 20 samples) | 30.2 to 71.7 ps |

Every sample that ran was outside the limit. In sample 2 the buffers of one line spread from 380 to 435 ps, with
a standard deviation of 16 ps for the non-inverting form and 9 ps for the inverting one, while the stages spread
by 8 ps. The buffers of this cut are slow (about 400 ps at ss_hot with the IP's sense load), so their mismatch
dominates the spacing.
