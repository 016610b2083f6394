# The controller RTL

Verilog 2005 in `rtl/`, one file a block, the top `inscram_ctrl`:

| file | block |
|---|---|
| `inscram_lfsr.v` | the 16-bit LFSR, x^16 + x^14 + x^13 + x^11 + 1 in Fibonacci form |
| `inscram_encoder.v` | the encoder: the thermometer (DEM off) and the tree (DEM on) |
| `inscram_scrambler.v` | ISI scrambling: offline/auxiliary element, random wait, swap inversion; `N_DELAY` a parameter |
| `inscram_trim.v` | the 5-bit trim register and its decoder to 32 one-hot tap selects |
| `inscram_ctrl.v` | the top: the blocks above, the selection register, and the switch-gate outputs of every cell |
| `tb/tb_ctrl.v` | the Icarus testbench that compares every output bit with the model |
| `tb/tb_trim.v` | the trim register and decoder alone, codes 0..31: the decoder's table that the DAC top's benches apply to the trim string (`inscram.rtl.trim_table`, docs/refloop.md) |

Each block does exactly what the reference model (`inscram.model`, docs/model.md) defines; the model is
the specification of the bits, and the RTL is compared with it bit for bit.

## Ports
Inputs, as the brief lists them: `code[5:0]`, `dem_en`, `seed[15:0]`, `isi_en`, `trim_code[4:0]`, plus
`clk` (50 MHz, the specification's 20 ns clock period) and `rst`. Outputs, 18 bits each, bit i being
element i of b0, b1, u1..u15, aux (weights 1, 2, 4 x 15, 4):

- the unit cell's gates `ga1 gb1 ga2 gb2 gao gbo swp nswp` (quad switching: phase a switches conduct while
  `clk` is high, the first half of the clock, phase b while it is low; an online element's current goes
  to node 1 when select XOR swap, else to node 2; offline to vdda; `swp` = swap, `nswp` = not swap);
- the probes `sel_probe`, `swap_probe`, `online_probe` (the brief's element-select and swap bits, and
  which elements are online: the auxiliary stands in for the one offline unary element);
- `trim_tap[31:0]`, one-hot.

Ports are declared narrow first (1 to 8 bits, then 16, then 18 and 32): Verilator groups d_cosim's ports
by width, Icarus keeps declaration order, and this order makes the two agree (a test reads the
declaration and holds it to the order of `inscram.cosim.build.INPUTS` / `OUTPUTS`; the d_cosim build
reads vlnggen's `inputs.h` and `outputs.h` and refuses any other order).

## Timing and reset
- Every input is taken at the rising edge that starts the clock it acts on; every output of clock n is
  registered at that edge (the gates are the registered state ANDed with `clk` or its complement).
- `rst` is synchronous, active high. At a rising edge with `rst` high the LFSR loads the seed, the
  scrambler goes to its first idle clock with every swap 0, and the selection is cleared: in reset every
  primary element steers to node 2 (no swap) and the auxiliary is offline. Clock 0 is the clock started
  by the first rising edge with `rst` low; it uses the seed as its LFSR word 0, as the model's clock 0 does.
- **A seed of 0.** The model refuses it (a zero state never leaves 0). The RTL cannot refuse an input, so
  it loads 16'h0001 instead: the hardware with seed 0 runs exactly as the model with seed 1
  (`test_seed_zero_runs_as_seed_one`, and `inscram.cosim.run(..., seed=0)` takes the model's seed 1 as
  its reference).
- **Scrambling enable.** While `isi_en` is low at a rising edge, the scrambler is held in its reset state
  (every primary online, the auxiliary offline, every swap 0). Raising it makes the first clock it is
  seen at the first idle clock. The model runs with one enable for a whole run; a change of the enable
  within a run is not compared with it.
- **Trim register.** It takes `trim_code` at every rising edge, reset included; tap t is selected during
  clock n when the code taken at the edge that started clock n is t.
- **N_DELAY.** A power of two, 1 to 65536; another value stops an Icarus or Verilator simulation at time 0
  with `$fatal`, and the Python side (`check_n_delay`) refuses it before building anything.

## Checks (what runs, where)
- **Lint**: `verilator --lint-only -Wall` at N_delay 1, 16, 256 and 65536; any output line fails
  (`inscram.cosim.build.lint`, tests/test_rtl.py, `make rtl`). Bits drawn but not used (upper bits of
  a mod result, bits 1..15 of LFSR word 7) are gathered into signals named `unused_*`, Verilator's own
  convention for them; no warning is switched off.
- **Icarus against the model** (tests/test_rtl.py, `make rtl`): the testbench reads stimulus and expected
  outputs written from an `inscram.model.Dac` run and compares every output bit in the middle of both
  halves of every clock. Cases: DEM off/on x scrambling off/on x seeds 0xACE1, 0xFFFF, 0x0001 x five
  sequences of 2048 clocks (a full-scale sine, a ramp up and down, random codes, the 31 -> 32 step in
  runs of 1, 2, 4 and 8 clocks, all 64 codes held 32 clocks each): 60 runs; the same at N_delay 1, 256
  and 65536 on random codes; a trim sweep (every code in order, reversed, shuffled and held); seed 0; the
  reset state; and a committed 64-clock case (tests/cases/rtl/case_ffff_*.txt) that also holds the model's
  output still. The run's own output file is read back through the four invariant functions too.
- **Planted faults** (patches in tests/cases/rtl/, each applied to a copy of `rtl/`; each says in its
  first lines that it is a deliberate test bug):
  - `encoder_frozen.patch` (fault.encoder_frozen): the Icarus comparison fails, DEM off and on; the
    co-simulation's weights_sum invariant fails (tests/test_cosim_faults.py);
  - `trim_bits_swapped.patch` (fault.trim_bits_swapped): the decoder's comparison with the model fails
    on the trim sweep. The brief names the full-scale row as the check that must catch it; that row needs
    the bias loop and the trim string, which are not built, so the fault stays on the unmet list;
  - `swap_toggles_online.patch`, `b0_never_selected.patch`, `dem_off_memory.patch`: each must fail its
    invariant in a co-simulation (docs/cosim.md).
