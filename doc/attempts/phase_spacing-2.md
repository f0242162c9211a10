# phase_spacing, attempt 2

Every device of the phase buffer was doubled in width (sense inverter 1.2/1.68 µm, output 2/4 µm), with the
pre-stage dummy load doubled to match. The buffer delay at ss_hot fell from about 400 to 290 ps and the spread
between the buffers of one sample fell to 4 to 6 ps. The runs used scratch copies of the blocks through a
configuration that differs from signoff/ovalock.toml only in the schematic folder, with `--samples 4`.

| Run (schematic, 4 samples) | Figure |
|---|---|
| line bench, lock held on the falling tap edges (as the PFD acts) | 20.3 to 50.3 ps |
| copy of the line bench that holds the rising tap edges instead | 18.7 to 31.1 ps |

The worst pair moved to ph[0] to ph[1]. The PFD acts on the rising edge of sense, which is the falling edge of a
tap, so the loop holds the delay from tap 0's falling edge to tap 16's. ph[0] rises with tap 16's rising edge,
whose delay from tap 0 differs by the sum of the odd stages' rise-fall differences less the sum of the even
stages'. That sum cancels in the nominal line but not with mismatch: in sample 3 the rising chain was 61 ps
shorter than the falling chain, and the pair ph[0] to ph[1] took 15/16 of it (50.3 ps). Holding the rising
chain removes that term, and the worst sample then sits in the middle of the line (pairs 6 to 12) at up to
31 ps, set by stage and buffer mismatch and by a buffer-form difference that moves by ±8 ps from sample to sample.
