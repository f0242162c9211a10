// ovalock model parameters

// One file of this shape is written for each corner and included by ovalock_params.sv through the
// macro OVALOCK_PARAMS. A generator replaces every field (a name between two at signs) with a value:
// a number for a scalar, a quoted string for a string, and an assignment pattern '{...} for a table,
// nested for two axes.
// Times are in s, voltages in V, currents in A, charges in C and capacitances in F.

// Origin
localparam string PARAMS_CORNER = @PARAMS_CORNER@;  // corner name, e.g. "tt"
localparam string PARAMS_SOURCE = @PARAMS_SOURCE@;  // runs or figures the values come from
localparam real   VDD           = @VDD@;            // V, supply of the corner

// Control voltage grid
// Every table below is sampled on this grid, ascending from 0 to VDD, and read by linear
// interpolation. Keep the grid dense between 0.4 V and VDD - 0.4 V, where the loop works.
localparam int VCTRL_POINTS = @VCTRL_POINTS@;
real VCTRL_GRID [0:VCTRL_POINTS-1] = @VCTRL_GRID@;  // V

// Delay line
// Delay from tap 0 to tap 16 with every tap loaded by its phase buffer, one row per trim code.
// A stalled line is given as a long delay (1 us or more) rather than left out.
real LINE_DELAY [0:7][0:VCTRL_POINTS-1] = @LINE_DELAY@;  // s, [trim][vctrl]
localparam real INPUT_DELAY = @INPUT_DELAY@;  // s, reference pin to the starved pre-stage (buffer and gate)

// Coarse DAC
real DAC_LEVEL [0:15] = @DAC_LEVEL@;           // V, string level of each code
localparam real DAC_TAU        = @DAC_TAU@;        // s, time constant of vctrl through string, mux and S_dac
localparam real CHARGE_TAU     = @CHARGE_TAU@;     // s, small-signal time constant of the buffer on vlf
localparam real CHARGE_CURRENT = @CHARGE_CURRENT@; // A, output current limit of the buffer (slew on C_FILTER)
localparam real CHARGE_DELAY   = @CHARGE_DELAY@;   // s, buffer start to its output switch closing onto vlf
localparam real CHARGE_OFFSET  = @CHARGE_OFFSET@;  // V, buffer output minus string level once settled

// Charge pump
// Output currents against vlf, one row per scale code (code[3:2]), with the PFD pulse on.
real PUMP_UP [0:3][0:VCTRL_POINTS-1] = @PUMP_UP@;  // A, sourced into vlf
real PUMP_DN [0:3][0:VCTRL_POINTS-1] = @PUMP_DN@;  // A, sunk from vlf
localparam real PUMP_LEAK   = @PUMP_LEAK@;    // A, drawn from vlf while the pump idles or is off (positive droops)
localparam real PUMP_OFFSET = @PUMP_OFFSET@;  // C, net charge onto vlf of one pair of equal pulses (positive raises vlf)

// Phase detector
localparam real PFD_RESET = @PFD_RESET@;  // s, width of both pulses at zero phase error (reset overlap)

// Loop filter and control node
localparam real C_FILTER = @C_FILTER@;  // F, MIM capacitor with the vlf wiring
localparam real C_VCTRL  = @C_VCTRL@;   // F, vctrl node: the line's control bias, switches and wiring

// Range detector
localparam real WINDOW_UNDER = @WINDOW_UNDER@;  // periods, line delay below this reads under
localparam real WINDOW_OVER  = @WINDOW_OVER@;   // periods, line delay above this reads over
localparam real NEAR_STAGES  = @NEAR_STAGES@;   // stages, half width of near; the model reads taps 15 and 17, so only 1 is accepted

// Working range and start-up
localparam real VCTRL_MIN    = @VCTRL_MIN@;     // V, lowest vctrl and vlf allowed in fine lock
localparam real VCTRL_MAX    = @VCTRL_MAX@;     // V, highest vctrl and vlf allowed in fine lock
localparam real BIAS_STARTUP = @BIAS_STARTUP@;  // s, reset release to a settled bias (line, buffer and pump dead before)
localparam real REF_TIMEOUT  = @REF_TIMEOUT@;   // s, last reference edge to ref_ok falling
