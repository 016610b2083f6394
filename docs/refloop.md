# The trimmed reference loop and the DAC's schematic top

The brief's third part, its last generator: "a two-stage Miller op-amp (pfet_01v8_lvt pair at L = 0.5 um,
cap_mim_m3_1 compensation) that forces the reference current through a trimmed res_xhigh_po string",
with gm/ID sizing as code. It sets the array's reference current, so it carries the binding row
"Full-scale error <= 1.5 % of 151.2 uA after the trim search, at each corner at 27 C".

- `cells/refloop/gen.py` (Hdl21, `make netlist BLOCK=refloop`) writes `inscram_opamp`,
  `inscram_trim_string` and `inscram_refloop`; the committed view is `cells/refloop/inscram_refloop.spice`.
- `cells/dac/gen.py` (`make netlist BLOCK=dac`) writes the DAC's schematic top `inscram_dac`: the loop and
  the array (cells/array), the loop's copy current into the array's `iref`; view `cells/dac/inscram_dac.spice`.
- Tests hold both views equal to their generators, and find no ideal element inside any block
  (tests/test_refloop.py).
- Nothing here is laid out: these are schematics.

## Ports

`inscram_refloop`: `vdda vss vref iref t0..t31`. `inscram_dac`: `outp outn vdda vss vref t0..t31`, then the
array's 144 gate ports (`cells/dac/design.py`).

| port | what |
|---|---|
| outp, outn | the array's differential outputs, loaded inside by its res_high_po loads |
| vdda, vss | 1.2 V analog supply and ground |
| vref | the external 0.6 V reference: a port; in the benches an ideal source |
| t0..t31 | the trim decoder's 32 one-hot lines (rtl/inscram_trim.v, `tap`), 0 / 1.8 V |
| `<gate>_<element>` | the array's switch and swap gates; until the switch drivers (cells/driver) sit in the array their levels are the bench's |
| iref (loop only) | the loop's output: the copy of the string current, into the array's iref pin |

The 1.8 V supply vddd is not a port of the analog top yet. No device in it draws from vddd: the tap lines
come from the decoder, and the switch drivers that will sit on vddd are not built.

## Circuit

- **Op-amp** `inscram_opamp` (vdda vss vinn vinp out), two stages with Miller compensation:
  - bias: MPB (pfet_01v8_lvt, diode) over RBIAS (res_xhigh_po_0p35) to vss, 2 uA; no start-up circuit is
    needed, since the bias does not depend on the loop;
  - tail MP5 (MPB's size) and the input pair MP1 (gate vinn) / MP2 (gate vinp), pfet_01v8_lvt at
    L = 0.5 um, their n-well tied to their common source;
  - NMOS mirror load MN3 (diode) / MN4, the first stage's output o1;
  - second stage MN6 with its load MP7 (four bias devices, 8 uA);
  - CC (cap_mim_m3_1) from the output in series with RZ (res_xhigh_po_0p35) to o1.
- **Pass devices** MPF (drain: the string's force line) and MPC (drain: iref), pfet_01v8_lvt, equal, gates
  on the op-amp's output. vref goes to vinn, the sense line to vinp. The pass device inverts, so the loop
  is negative: more current lifts the sense line, vinp lifts the op-amp's output, and the pass gates close.
- **Trim string** `inscram_trim_string`: res_xhigh_po_1p41 segments. Tap t sits R_TAP(t) above vss, and
  R_TAP falls by the same ratio every code. Segment t joins tap t to tap t+1; below tap 31 the base is
  split into equal pieces of at most 10 um. Each tap has two nfet_01v8 switches gated by line t: the force
  switch joins the force line to the tap, the sense switch joins the tap to the sense line.
- **Why force/sense (Kelvin) taps:** the op-amp holds the tap itself at 0.6 V. The force switch's
  resistance is inside the loop: it only lifts the force line, by about 9 mV at 4.8 uA, out of MPF's
  headroom. The sense switch carries no current. A segment is 1.6 to 2.6 kohm, smaller than a switch's
  on-resistance, so a switch in series with a sense-only tap would move the current by more than a code.
- **In the loop:** 0.6 V sits on the selected tap, and the string carries 0.6 V / R_TAP(t). MPF carries
  that current and MPC copies it out of iref into the array. The array's full scale is 31.5 times its
  reference (63 unit currents of iref / 4 on each output).

## Sizing the string (cells/refloop/sizing.py, `make sizing`)

The trim has to cover four things:
- the resistor corners: res_xhigh_po at ll and hh is -15 % and +15 %, measured again by tests/test_refloop.py;
- the MOS corners;
- the Monte Carlo spread: op-amp offset, the pass devices' and the array's mismatch, and the string
  resistor's own mismatch term in the kit's model;
- spare codes at both ends.

The sizing reads K, the full scale per string conductance, from `cells/refloop/fs_gain.csv`:

    K = FS x R_TAP(16) / 0.6 V

FS is the DAC top's full scale at trim code 16. `python3 -m cells.refloop.char.fsgain` measures K at the
five MOS corners and on 40 Monte Carlo dice at tt. The needed nominal tap resistance at a corner is
`0.6 V x K / (151.2 uA x rho)`, with rho the resistor corner's factor.

The largest need, widened by the spread, is put 2 codes from code 0. The smallest, narrowed the same way,
is put 2 codes from code 31. That fixes the ratio per code. The spread is taken at z sigmas, where z is
the two-sided point at which all 40 normal dice fall inside with probability 0.99 (z = 3.661).

Figures (the sizing at commit 94deace, on the gain table measured on the view one sizing step before; the
same table measured again on the committed view would move the taps by 7e-6):

| figure | value |
|---|---|
| K at tt, ss, ff, sf, fs | 31.320, 31.264, 31.368, 31.338, 31.348 |
| Monte Carlo sigma of K (40 dice, tt) | 1.797 % |
| needed tap resistance, corners only | 107.9 .. 146.4 kohm |
| with the spread | 100.8 .. 156.1 kohm |
| ratio a code | 1.01633: a step of 1.633 %, half a step 0.817 % |
| taps | 161.2 kohm (code 0) .. 97.6 kohm (code 31) |

Half a step is the search's worst error at a corner. It is checked against 0.6 x the row's 1.5 % (0.9 %),
which leaves room for the rest.

The spread first came out at sigma 2.8 %, from pass devices at W8.75/L2 (gm/ID 8): a step of 1.92 % and a
half step of 0.96 %, too coarse by that check. The pass devices went to L = 4 um at the same gm/ID (four
times the area, half the mismatch), and the second stage to 8 uA to hold its pole against their gate
capacitance. The spread then fell to 1.8 %.

## Sizing the op-amp (gm/ID, the same module)

The gm/ID tables are `cells/refloop/gmid_pfet_01v8_lvt.csv` and `gmid_nfet_01v8_lvt_opamp.csv`. They come
from one ngspice DC sweep per corner at tt, ss, ff, sf and fs, |Vds| 0.3 V, made by
`python3 -m cells.refloop.char.gmid table` (tests/test_refloop_gmid.py checks them against single
operating points).

In the kit's sf section the lvt pfet is the slowest: its threshold moves more than at ss. So sf, not ss,
is the input pair's worst corner.

Every saturated device must keep Vds >= V* + 50 mV at its worst corner, with V* = 2/(gm/ID).

| device | choice | size | reason |
|---|---|---|---|
| bias, tail, MP7 unit | gm/ID 16, L 1 um, 2 uA | W 21.05 | moderate inversion; V* 0.125 V |
| input pair | the lowest gm/ID of 16..22 that leaves the tail its margin at every corner: 21 | W 83.65, L 0.5 (brief) | the input common mode is 0.6 V on 1.2 V: the tail's Vsd is 0.6 V minus the pair's Vsg |
| NMOS mirror | gm/ID 14, L 2 um, 1 uA | W 1.05 | gain |
| second stage MN6 | MN3's current density at 8 uA | W 8.4 | no systematic offset |
| RBIAS | (1.2 V - Vsg(MPB)) / 2 uA at tt | 374 kohm, L 50.77 um | |
| pass MPF, MPC | gm/ID 8, L 4 um, 4.8 uA | W 17.45 | copy accuracy; MPC keeps its margin under the array's iref pin (0.76 V at most) |

**The input common mode at 0.6 V**, the tail's margin Vsd - V* - 50 mV at each corner:

| tt | ss | ff | sf | fs |
|---|---|---|---|---|
| +159 mV | +66 mV | +223 mV | +13 mV | +220 mV |

At sf the tail keeps 63 mV over its V*. The next lower pair gm/ID, 20, leaves -12 mV there. At ff and fs
the pair runs below the table's first point (0.20 V), which is used as an upper bound of its Vsg.

**Compensation.** The loop's gain-bandwidth is `gm_in x beta / (2 pi CC)`, with `beta = gm/ID(pass) x 0.6 V`
(4.8). This is the pass device's gain onto the string, the same at every tap. It is put at 0.25 of the
pass gates' pole p2 = gm_6 / C_pg (26.7 MHz at tt), which gives CC = 2.40 pF (drawn 34.5 x 34.5 um).

RZ = 1/gm_6 + 1/(2 pi f_s CC) puts the left-half-plane zero on the sense line's pole f_s (the tap
resistance with the pair's gate, 8.6 MHz): RZ = 16.7 kohm. RZ is res_xhigh_po like the string, so the zero
follows the string's pole over the resistor corners.

Earlier settings, measured by the same probe (before its operating point came from a power-up, so some
corners' DC points failed and were not measured):
- with the L = 2 um pass devices (p2 53 MHz), GBW at 0.25 of p2 gave 55.5 to 57.7 degrees at the five
  corners, and 0.15 of p2 gave 67.7 to 74.1 degrees at tt, ss, ff and sf;
- with the L = 4 um pass devices and the second stage at 8 uA (p2 26.7 MHz), 0.3 of p2 gave 59.0 degrees at
  ss, 60.4 at ff and 61.9 at sf.
0.25 is the setting.

## Stability (make loop; stretch.opamp_loop; the block figure loop.phase_margin)

`cells/refloop/bench.py` measures the loop gain in the closed loop of the DAC top (data code 63, trim code
16) by Middlebrook's general feedback theorem (double injection), breaking between the sense line and the
op-amp's vinp. It also measures the op-amp alone, open loop, by an LC break at tt.

The DC operating point of the AC runs comes from a power-up transient (see "Why transients" below): its
last point, written by ngspice's `wrnodev`, is the node set of the AC deck. The AC deck's own operating
point must equal it within 1 mV on the sense line and the pass gates, with no gmin or source stepping.

Measured on the view of commit 94deace (working tree, `python3 -m cells.refloop.bench loop`):

| corner | loop gain (dB) | unity gain (MHz) | phase margin (deg) | gain margin (dB) |
|---|---|---|---|---|
| tt | 67.3 | 5.96 | 65.0 | 12.3 |
| ss | 69.0 | 5.22 | 63.5 | 13.5 |
| ff | 65.2 | 6.67 | 66.4 | 11.2 |
| sf | 69.9 | 4.99 | 66.1 | 13.9 |
| fs | 61.2 | 6.25 | 65.2 | 11.7 |

The op-amp alone at tt gives 53.4 dB and unity gain at 1.20 MHz. The return path (pass device onto the
string) adds 13.9 dB. The LC break's loop gain at 10 Hz is 67.3 dB, the probe's too (the test holds them
within 1 dB, and the op-amp's gain plus the return path's to the probe's within 1 dB).

The LC break's unity gain, 6.55 MHz, is 10 % above the probe's: it holds the op-amp's input at AC ground,
so the sense line no longer carries the input's capacitance. The probe's loop gain without that loading
crosses at 6.62 MHz.

The project's block figure `loop.phase_margin` gates at 45 degrees at each of the five MOS corners (spec,
`blocks.refloop`): below it the loop's step response rings. The sizing aimed at 60 degrees, which it
holds at every corner. The stretch row itself gates nothing.

## Why transients: the DC solver and the kit's res_xhigh_po model

The kit's res_xhigh_po body resistor is an expression of the voltage across it. Its voltage-coefficient
factor, `1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)` with bp2 = -0.1228, turns negative beyond about 13 V
across a short segment.

ngspice's DC solver landed on such states at some trim codes and dice: the sense line 0.26 to 1.2 V below
ground, string nodes at hundreds of volts. This happened with every route tried: direct Newton from a
node set, gmin stepping, source stepping alone, and the previous point of a DC sweep. These are not states
of the circuit.

So the DAC top's benches (`cells/dac/bench.py`) reach every state as the circuit does:
- the supplies ramp up from zero over 2 us (`uic`);
- each state (a data code and a trim code) is held 3 us and read 10 ns before its end;
- the transient runs at reltol 1e-5 (at the default 1e-3 the readings scattered by up to 0.15 %).

At tt, holding 3 us and 6 us gave the same full scale within 32 ppm. Every state is also checked: the
sense line within 30 mV of Vref. The op-amp's offset moves it a few mV on a die; the false DC states were
0.26 V and more away.

## The full-scale row (make fs)

`cells/dac/fs.py` runs a search that a production tester could run on one die:
- a successive approximation over the 5-bit trim code on the measured full scale
  FS = Idiff(63) - Idiff(0): bits 4..0 in turn, each bit kept when FS at the trial code is at most
  151.2 uA;
- then the nearer of the code found and the next one up (the lower of two equally near).

Each trim code is applied through the RTL's own decoder: Icarus runs rtl/inscram_trim.v over the 32 codes
(`inscram.rtl.trim_table`, testbench rtl/tb/tb_trim.v), and the bench sets the 32 tap lines from that
table. The search reads FS only at the codes it visits, in one of two ways:
- **At the fifteen corners of the full run**, from the corner's curve: one deck measures every trim code
  in turn (for the table and the plot of FS against the code). The chosen code is then measured again in a
  run of its own at all 64 data codes (the supply current is read there too), and that figure is the one
  judged. If it differs from the search's reading by more than 0.1 %, the search is undecided and the run
  fails.
- **On the Monte Carlo dice, and at the corners of `--rows-only`** (the planted fault's run), inside
  ngspice: the search deck (cells.dac.bench) runs the same successive approximation in ngspice's control
  language. Each code it visits is a transient of its own, from the supplies' ramp, with that code held and
  data codes 0 and 63: the re-measurement's own stimulus at those two codes, so the reading at the chosen
  code is the judged figure. The deck writes each reading; Python replays the search on them (the same
  codes in the same order, the same choice, or the run fails) and checks each die's readings are distinct
  from every other die's. A die's search reads 5 or 6 codes where its curve read 32.

The corners are those of the specification's corner list for the row: tt, ss and ff crossed with the
resistor corners low, nominal and high, at 27 C. The kit crosses resistor corners only with tt MOS, so a
library of the project's own (`flow/corners.py`, written into each run folder) builds each section from
the kit's MOS-corner section with the ll / tt / hh resistor and capacitor includes (tests/test_corners.py).

**The shared `make fs` run of tests/test_dac_fs.py** (working tree of 4828f11, 8 jobs, 2026-12-19 04:57 UTC,
that test module alone on the machine under `pytest -n 8`; the figures below):

| corner | code | FS at code 16 (uA) | FS after (uA) | error (%) | codes the search read | verdict |
|---|---|---|---|---|---|---|
| tt_low | 6 | 177.415 | 151.212 | +0.008 | 16 8 4 6 5 | PASS |
| tt_nominal | 16 | 151.042 | 151.044 | -0.103 | 16 24 20 18 17 | PASS |
| tt_high | 25 | 131.490 | 151.663 | +0.306 | 16 24 28 26 25 | PASS |
| ss_low | 6 | 177.076 | 150.919 | -0.186 | 16 8 4 6 7 | PASS |
| ss_nominal | 16 | 150.774 | 150.774 | -0.282 | 16 24 20 18 17 | PASS |
| ss_high | 25 | 131.265 | 151.380 | +0.119 | 16 24 28 26 25 | PASS |
| ff_low | 6 | 177.695 | 151.459 | +0.171 | 16 8 4 6 5 | PASS |
| ff_nominal | 16 | 151.274 | 151.276 | +0.050 | 16 8 12 14 15 | PASS |
| ff_high | 25 | 131.688 | 151.902 | +0.464 | 16 24 28 26 25 | PASS |

- **row.full_scale_error passes at all nine corners**, worst +0.464 % at ff_high, against 1.5 %. It is marked
  met in the specification and gates CI. The same codes and figures came out of the runs before the search
  deck (the clean-clone CI run of 3edf7af), every corner's to the last digit.
- The codes used run from 6 (low resistors) to 25 (high), so 6 codes are left at each end at the nominal
  dice. `build/fs/fs_vs_code.png` plots FS against the code at all fifteen corners, with the band.
- **With mismatch** (tt, seeds 1..40, the kit's mismatch on every device, op-amp offset included): the worst
  trimmed error is -0.756 % (seed 34); the codes chosen run from 13 to 18; no die ran out of codes. Printed,
  not gating: the row is judged at its corners. Each die's figure is the same to the last digit as the
  former way's (curve, then a re-measurement) in the clean-clone CI run of 3edf7af.
- **Supply current** (row.supply_current, 260 uA) at the trimmed code, every data code, fifteen corners
  (tt, ss, ff, sf, fs x low, nominal, high): from 99.2 uA (sf_high) to 107.10 uA (fs_low, code 28). Code 0
  and code 63 differ by less than 0.02 uA. This is the array (75.6 uA of cells, 4.8 uA auxiliary, 4.8 uA
  bias), the string current and its copy (2 x 4.8 uA), and the op-amp (2 + 2 + 8 uA). The switch drivers
  are not built and their current is not in it, so the row stays unmet.
- **Drift** (stretch.fs_drift, tt, code 16 trimmed at 27 C): -0.22 % at -40 C, +0.80 % at 125 C. This is the
  MOS part only; see "Still unmet".
- **Benchmark** (the same run): 327 s wall and 2219 s of CPU for the whole `make fs`, on 8 jobs of one
  ngspice thread each: 15 curves (32 trim codes, each at data codes 0 and 63), 15 trimmed runs of 64 data
  codes, 14 search decks of up to 3 dice (40 dice, 5 or 6 codes each) and 2 drift runs. The machine's speed
  moves between days (the page "CI time"), so compare runs of one day only: on 2026-12-18, alone on the
  machine, the whole `make fs` took 3746 s of CPU with the search deck, and one die's search about 29 s of
  CPU against about 61 s for the former way's curve (50 s) and re-measurement (11 s).

## Planted fault: fault.trim_bits_swapped

The patch tests/cases/rtl/trim_bits_swapped.patch swaps bits 0 and 1 of the code in the decoder, on a copy
of the RTL. Codes ending in 01 and 10 then select each other's tap. The decoder's table from the patched
copy reaches the analog bench, and the same search runs over the same nine corners.

The search reads FS through the same wrong map, so it sees a curve whose codes come in swapped pairs. Where
it ends on such a code, the chip gets a tap one code away from the one it meant, while the figure judged
(read through the same patched decoder) agrees with what the search read. Where the error lands past 1.5 % depends on
where the target falls between codes.

`make fs` with `--rtl` on the patched copy and `--rows-only` (the row's nine corners, each search inside
ngspice; the shared run of tests/test_dac_fs.py named above: 88.5 s wall, 277 s of CPU) fails the row at
tt_low:
- the search chose code 6 (binary 00110), which the patched decoder sends to tap 5;
- the error is -1.582 %;
- every other corner passes, the nearest ss_high at -1.444 % and ff_low at -1.419 %.

The catch is at tt_low alone, by 0.082 %: a narrow catch. The design and the patch were not changed for it.
The same corner, code and error (-1.582 %) came out of the clean-clone CI run of 3edf7af, where each
corner's search read a curve and the chosen code was measured again.

## Checks of the checks

- **tests/test_dac_fs.py**
  - The search on constructed rising curves: nearest code, both neighbours in both orders, out of codes at
    each end, a garbled reading, a second reading off by just over 0.1 % either way.
  - The row's verdict: for each of the nine corners, just past 1.5 % on each side while the others pass,
    and just inside; worst of two corners in both orders; a missing, extra or garbled corner.
  - The supply verdict: just past 260 uA at a corner, a missing corner, a short list.
  - A met row that misses fails the run.
  - Damaged run folders: a truncated, missing or garbled file; no end mark; a sense line off; two dice with
    the same figures; a seed that never ran.
  - The search deck: its plan refused when bad (a seed twice, a seed without mismatch, a target in the
    wrong unit, a short table), its tap levels against the decoder's table, its run folder read strictly
    (a good folder, and eleven damages, among them a missing or extra reading, a code read twice, the
    chosen code not read, a sense line off, no end mark and two dice with the same figures), its search in
    ngspice against the tester's search on seven constructed curves of a stand-in top (two rising, the
    nearer of two neighbours the lower and the upper, out of codes at each end, a falling curve), and its
    readings replayed by the tester's search (another code read, one more or one fewer, another choice:
    each must fail).
  - The shared `make fs` run: the corners' searches and errors recomputed from the saved curves, the dice's
    from their readings, and the full scale rising with the code.
  - The full scale of tt_nominal at its chosen code measured again by an independent transient. It uses
    plain time-stepped sources, reads the loads through two 0 V sources, integrates by gear and holds each
    state 6 us. It must agree within 0.2 %, so a factor of 2, a swapped output or the wrong edge is caught.
  - The worst die's search reading at its chosen code against a trimmed run of its own at that code (the
    former way's re-measurement, all 64 data codes): within 1e-6 relative.
  - The planted fault.
- **tests/test_refloop.py**: views, wiring, the string's ratio and lengths, the resistor figures against
  ngspice, the sizing's margins, the gain table read strictly.
- **tests/test_refloop_loop.py**
  - The probe against the LC break, and toy loops against numpy.
  - The operating point's node set from the power-up.
  - The five-corner phase margin against the block figure, with one corner just below it while the others
    pass.
- **tests/test_corners.py**: the corner library against the kit's sections, by text and by ngspice.
- **tests/test_trim_table.py**: the decoder's table, clean and patched, and its strict parser.

## Still unmet, and why

- **row.supply_current** is measured but stays unmet. The switch drivers are not in the DAC top, so their
  current is not in the figure (one driver's own bench gives 3.33 to 3.46 uA from vdda: the switch driver
  page).
- **No layout** of the op-amp, string, pass devices or top: no DRC, LVS or extraction.
- **Drift:** the kit's res_xhigh_po model as ngspice runs it holds its value within 0.1 % from -40 to
  125 C. ngspice-45 does not apply the model's temperature coefficient (tc1 = -2.47e-3 /K in the model
  file) to the expression-valued body resistor. The printed drift is therefore the MOS devices' only, and
  understates the silicon's.
- **The tail's input common-mode margin at sf** is 13 mV beyond the 50 mV design margin: thin. The pair
  sits in weak inversion (W 83.65 um).
- **The switch drivers** are a schematic block of their own (the switch driver page); in the DAC top the
  gate levels are still bench elements.
- **The array's and the loop's** co-simulation with the RTL (api.python_drive) does not drive the DAC top
  yet.
