# The reference model (`inscram.model`)

Every later part is held against this model: the RTL bit for bit, each co-simulation cycle by cycle
through the four invariants, and the transistor DAC's spectra against the behavioural error model. It is
a Python package; from the repository root after the README's set-up:

```python
import numpy as np
from inscram.model import Dac, Encoder, ErrorModel, ThermometerEncoder, TreeEncoder, invariants

dac = Dac(encoder=TreeEncoder(), isi_scrambling=True, seed=0xACE1, n_delay=16)
tr = dac.run(np.arange(64))          # every run starts from reset
tr.select, tr.swap, tr.online        # numpy bool, cycles x 18, elements in the order below
tr.weights, tr.codes, tr.aux_for     # 18 weights, the input, the auxiliary's assignment per cycle
tr.unary                             # the encoder's 15 bits before scrambling
tr.gates()                           # every cell gate level, per half clock
invariants.weights_sum(tr)           # raises InvariantError naming the first failing cycle
ErrorModel(1).output_a(tr)           # one die's behavioural Idiff per clock period, in A

class MyEncoder(Encoder):            # a researcher's own encoder
    def select(self, q, lfsr):       # q = code >> 2, 0..15; lfsr.word(j), j = 0..4; lfsr.bit(k), k = 0..79
        order = np.argsort([lfsr.word(j % 5) ^ (j * 0x9E37) for j in range(15)])
        bits = np.zeros(15, bool)
        bits[order[:q]] = True
        return bits

Dac(encoder=MyEncoder()).run(codes)  # a wrong count is refused, naming the cycle
Dac(dem=False)                       # the thermometer
```

Bad input raises `ModelError` before any output: a code outside 0..63 or not an integer array, a seed
of 0 or wider than 16 bits, a trim code outside 0..31, an N_delay below 1 (or not a power of two up to
65536, see below), an encoder passed with `dem=False`.

## Elements
Eighteen elements in one fixed order, used by the model, the RTL's ports, the probes and the benches:

| index | 0 | 1 | 2..16 | 17 |
|---|---|---|---|---|
| element | b0 | b1 | u1..u15 | aux |
| weight | 1 | 2 | 4 | 4 |

code = b0 + 2 b1 + 4 q, with q = code >> 2 the number of unary elements selected. b0 and b1 carry code
bits 0 and 1 and have no freedom. The auxiliary exists for ISI scrambling only ("An ISI Scrambling
Technique for Dynamic Element Matching Current-Steering DACs", Section II): it carries a signal only
while it stands in for an offline unary element, so it is not part of full scale (63 weights, 151.2 uA
differential). Its 4.8 uA flow all the time, to vdda while it is offline, so they are part of the
1.2 V supply current.

With every online element contributing (select - 1/2) x weight LSB, the ideal differential output is
Idiff = (code - 31.5) x 2.4 uA (`Trace.idiff_lsb`).

## DEM off: the thermometer
u1..uq selected, the rest not. Deterministic and memoryless; it draws no random bit.

## DEM on: the tree
The encoder of switching blocks of "Reduced Noise DEM" (Section III) and of the thesis on DEM with
finite output resistance (Section 2.2) spreads q over the 15 unary elements. Fifteen leaves do not fill
a power-of-two tree; the tree here is three groups of five leaves, A1 = u1..u5, A2 = u6..u10,
B = u11..u15, built from 14 two-way switching blocks:

```
R   15 -> 10 | 5     root: side A (A1 + A2) | group B
A   10 ->  5 | 5     A1 | A2
F_g  5 ->  4 | 1     for g = A1, A2, B: the pair of pairs | the single leaf (u5, u10, u15)
P_g  4 ->  2 | 2     first pair | second pair of the group
L    2 ->  1 | 1     the two leaves of a pair (six blocks)
```

A block with n leaves split n1 | n - n1 and input k sends its first side

    k1 = floor(k n1 / n) + [u < (k n1 mod n)],    u uniform on 0..n-1,

and the rest, k - k1, to its second side. Hence E[k1] = k n1 / n exactly: neither side is favoured,
and by induction down the tree each unary element is selected with probability q/15 at every q.
- The balanced blocks (A, P, L; n1 = n/2) are the thesis's non-segmenting switching blocks (Section
  2.2): an even input splits in halves (switching sequence s = 0); an odd input (s = +-1) sends the odd
  one to the first side when the block's random bit is 1, to the second when it is 0.
- R (15 -> 10 | 5) and F (5 -> 4 | 1) are unequal blocks of this project, for fifteen leaves. R: 10 k mod
  15 is 0 for k a multiple of 3 (an exact split, 2k/3 | k/3); otherwise side A takes floor(2k/3) + 1
  with probability (10 k mod 15) / 15, which is 1/3 or 2/3, and floor(2k/3) otherwise; u is uniform on
  0..14. F: the single leaf is selected with
  probability k/5 (never for k = 0, always for k = 5), drawn as u uniform on 0..4.

Random bits of each clock (see the LFSR below): R takes encoder word 0 mod 15; F_A1, F_A2, F_B take words
1, 2, 3 mod 5; the balanced blocks take bits of word 4: A bit 0, P_A1, P_A2, P_B bits 1..3, the six L
blocks bits 4..9 (A1 first pair, A1 second pair, A2 first, A2 second, B first, B second).

### The DEM property, shown numerically
`inscram.model.dem_property.check_dem_property` (run: `python3 -m inscram.model.dem_property` at
commit 705bc24; the same check is a test):
- Zero mean: for each q = 1..14 the code is held at 4q for 65535 clocks (one full LFSR period of the
  words, seed 0xACE1) and each unary element's selections are counted. Bound: |count - 65535 q/15| <=
  5 sqrt(65535 p (1 - p)), p = q/15, the binomial spread of independent clocks. Result: worst +1.723
  sigma (q = 1, u11: 4479 selections against 4369). The thermometer fails it at +957.9 sigma, and a copy
  of the tree whose root never draws (its odd one always to side A; the planted case
  `tests/cases/model/tree_favours_one_side.patch`) fails at +33.7 sigma (q = 1, u1: 6523 against 4369).
- Uncorrelated with the input: 65535 random codes (numpy default_rng(2026)); for each unary element the
  correlation coefficient between its selection error c_i[n] - q[n]/15 and q[n]. Bound 5 / sqrt(65535) =
  0.0195. Result: worst -0.0061 (u1). This part alone would not catch the planted root fault (-0.0083):
  the zero-mean part does.
- Exactness: each block's draw alone is exactly uniform over a period, but a clock's 14 draws are all
  functions of one 16-bit state, so they are not jointly independent. Over a period a leaf's selection
  frequency therefore differs from q/15 like a binomial sample of 65535 clocks (the +1.7 sigma above, at
  most 0.0017 in probability). The bias this leaves, of the order of 0.0017 x 0.3 % x 4 LSB summed over
  15 elements, is about 1e-4 LSB, some 115 dB below full scale.

## The LFSR
16 bits, polynomial x^16 + x^14 + x^13 + x^11 + 1 (maximal length, period 65535), Fibonacci form: the
state holds the next 16 output bits with bit 0 first; a step shifts right and feeds
s[0] ^ s[2] ^ s[3] ^ s[5] into bit 15 (from seed 0xACE1 the next state is 0x5670). The seed is the
state at reset (clock 0). A seed of 0 would lock the register at 0 and is refused with a clear error; the
RTL will do the same, bit for bit.

The register advances 128 steps every clock, whatever the code, DEM enable or scrambling enable. Clock n
owns eight 16-bit words, word j being the state at step 128 n + 16 j (word 0 is the state at the start
of the clock):

| words | consumer | use |
|---|---|---|
| 0..4 | the encoder | `lfsr.word(j)` / `lfsr.bit(k)`; the tree as above |
| 5 | scrambler | element taken offline: u_(1 + word mod 15) |
| 6 | scrambler | wait: 1 + (word & (N_delay - 1)) |
| 7 | scrambler | bit 0: the auxiliary's random swap inversion |

Since gcd(128, 65535) = 1, over 65535 clocks each word position takes every nonzero 16-bit value exactly
once. A word mod 3, 5 or 15 is therefore exactly uniform over a period (65535 = 15 x 4369). A single bit
is not: it is 1 in 32768 of the 65535 states, a bias of 7.6e-6 from one half, which the balanced blocks
and the auxiliary's inversion inherit. Words of one clock are linear functions of each other over GF(2)
(the register is linear); their residues are not independent in the strict sense, which the DEM
property test measures rather than assumes.

## ISI scrambling
"An ISI Scrambling Technique for Dynamic Element Matching Current-Steering DACs", Section II, clock by
clock (`inscram/model/scrambler.py`):
- Idle: every primary unary element online, the auxiliary offline. At the first idle clock the wait
  W = 1 + (word 6 & (N_delay - 1)) is drawn; the idle stretch lasts W clocks (1..N_delay).
- Episode: the next 8 clocks. At its first clock u_e, e = 1 + (word 5 mod 15), goes offline and the
  auxiliary stands in for it, carrying its input bit. Its swap is inverted at the 5th offline clock,
  after 4 offline clocks. After the 8th the next idle stretch begins.
- The auxiliary, while not standing in, is offline; at every idle clock whose previous clock was idle
  too, its swap is inverted when bit 0 of word 7 is 1 and kept otherwise. With W = 1 a stretch has no
  such clock.
- So every swap bit changes only on a clock edge with its element offline on both sides.
- Reset: idle, every swap 0. With scrambling off: every primary online, the auxiliary offline, every swap
  0. Scrambling is independent of the DEM enable: the LFSR advances the same either way and the
  encoder's bits do not change when scrambling is switched on.
- N_delay is a power of two, 1..65536: the paper's register range 16..65536 and smaller settings for
  study. The choice of element is exactly uniform over an LFSR period (each residue mod 15 appears 4369
  times). The wait is not exactly uniform: the all-zero pattern of the low log2(N_delay) bits appears one
  time fewer per period than each other pattern, so W = 1 is short by one count in 65536 / N_delay; with
  N_delay = 65536, W = 1 never occurs.

## The cell's gate signals
For each element, clock and half clock (`Trace.gates()`), as docs/unitcell.md and the cell's steering
bench define them (quad switching: phase a switches conduct in the first half of the clock, phase b in
the second):

| element state | first half | second half | swp / nswp |
|---|---|---|---|
| online, select XOR swap = 1 | ga1 | gb1 | swap / not swap |
| online, select XOR swap = 0 | ga2 | gb2 | swap / not swap |
| offline | gao | gbo | swap / not swap |

Node 1 reaches outp through the straight swap devices (nswp high) and outn through the crossed ones (swp
high), node 2 the opposite, so a selected online element drives outp and an unselected one outn whatever
its swap bit. Only the named gate of the three of a phase is high; the other phase's three are low.

## Trim
The 5-bit trim code decodes to 32 one-hot tap selects: tap t is selected when the code is t
(`trim_taps`). The bias loop's full-scale ratio per code comes with its generator.

## Probes per cycle
`select`, `swap`, `online` (18 each), `aux_for` (the element the auxiliary stands in for, -1 when
none), and `unary` (the encoder's bits before scrambling). An offline element's `select` is 0: its bit
is carried by the auxiliary.

## The four invariants (`inscram.model.invariants`)
Functions over traces (model runs, or probes recorded in a co-simulation put into a `Trace`); each
raises `InvariantError` with the first failing cycle and element.
1. `weights_sum(tr)`: the selected online weights sum to the code; the auxiliary counts with the weight
   of the element it stands in for, and may be online only while standing in.
2. `model_bits(tr, reference)`: select, swap, online and the auxiliary's assignment equal bit for bit.
3. `dem_off_memoryless(*traces)`: with DEM off, the same code gives the same selection (the auxiliary's
   bit counted for the element it stands in for) in every cycle of every trace given, whatever came
   before and whatever the seed.
4. `swap_as_reference(tr, reference)`: a swap bit changes only on an edge with its element offline on
   both sides, and exactly where the reference's changes.

## The behavioural error model (`inscram.model.errors`)
"The Effects of Inter-Symbol Interference in Dynamic Element Matching DACs", Section III, equation (8):
each element's error in a clock period depends on its previous and present input only, as four periodic
waveforms e11, e01, e00, e10. Here they are a static current mismatch and first-order transients with a
rise and a fall time constant of the element's own. One die, `ErrorModel(seed)`, draws from
numpy.random.default_rng(seed), in this order:
- eps_i, the static relative current error of each of the 18 elements, N(0, sigma_i). sigma = 0.3 % for
  the weight-4 elements (u1..u15 and aux: the brief's MSB mismatch sigma). The binary elements are the
  same cell with 1/2 and 1/4 of the source area, so by area scaling b1 takes 0.3 % x sqrt(2) = 0.424 %
  and b0 0.3 % x 2 = 0.6 % (spec `model.sigma_scaling`).
- tau_r,i and tau_f,i = tau x (1 + N(0, 5 %)), drawn apart (the brief's time-constant sigma), for every
  element. The nominal tau is 0.45 ns: the unit cell's extracted 1 % settling at tt, 2.055 ns
  (docs/unitcell.md), read as a first-order time constant, 2.055 / ln(100).
- Level in period n, in LSB: L_i[n] = online x (select - 1/2) x weight x (1 + eps_i); an offline element
  gives 0 (its current goes to vdda), the three levels of the paper's ISI-scrambling element.
- Transient: from L_i[n-1] to L_i[n] exponentially, with the element's "up" constant when the level
  rises and its "down" constant when it falls; (up, down) = (tau_r, tau_f) unswapped and (tau_f, tau_r)
  swapped: a swapped element swaps its transient errors ("An ISI Scrambling Technique ...", Section II,
  Fig. 13). Settled at the period's end (the residual exp(-Ts/tau) = e^-44 is dropped), so equation (8)
  holds exactly.
- Output: the period average of the sum (integrate and dump), Y[n] = sum_i L_i[n] + (L_i[n-1] - L_i[n])
  a(tau), a(tau) = (tau/Ts)(1 - exp(-Ts/tau)). A settled sample at the period's end would hold no ISI at
  all; the period average is what the spectrum below the clock rate sees of each pulse's area.
  `waveform()` gives the continuous output, written apart as a check (a test holds their means equal).

## The dissertation's experiment at 6 bits (`make spectra`, printed, gating nothing)
The simulation of Section IV of the same paper (Figs. 8 and 9: a -1 dBFS sine at 0.091 fs, MSB mismatch
sigma 0.3 %, time-constant sigma 5 %), on this model: the input is a -1 dBFS sine at the odd bin nearest
0.091 x points (bin 23 of 256; bin 1491 of 16384), quantised to 6 bits (a sample on a decision level
takes the code just after it in time, so that code(n + N/2) = 63 - code(n) and the ideal quantised sine
holds no even harmonic). Two periods of the sine run back to back and the second is analysed, so the
first sample has its transient. Coherent FFT, no window. HD2 and HD3 in dBc; SFDR over the largest other
bin; SNDR over all other bins up to fs/2. Seeds s = 1..10 (die `ErrorModel(s)`, LFSR seed
1 + (s x 0xACE0 mod 0xFFFF)); N_delay 16 and 256.

Run: `make spectra` at commit 705bc24 (build/spectra; the PNGs are written there and not committed).
256 points, bin 23, seeds 1..10, N_delay 16 and 256, tau 0.45 ns; median [least, greatest] over seeds:

| state | HD2 (dBc) | HD3 (dBc) | SFDR (dB) | SNDR (dB) |
|---|---|---|---|---|
| DEM off | -69.7 [-91.8, -64.4] | -56.8 [-60.7, -54.7] | 47.0 [47.0, 47.1] | 36.7 [36.6, 36.8] |
| DEM on | -80.9 [-89.0, -73.9] | -57.6 [-58.9, -57.2] | 47.0 [46.8, 47.2] | 36.7 [36.6, 36.7] |
| DEM on, ISI scrambling, N_delay 16 | -81.1 [-87.4, -76.1] | -57.8 [-58.9, -57.3] | 47.0 [46.9, 47.2] | 36.7 [36.6, 36.7] |
| DEM on, ISI scrambling, N_delay 256 | -78.2 [-84.1, -75.8] | -57.8 [-58.8, -57.2] | 47.0 [46.8, 47.2] | 36.7 [36.6, 36.7] |
| ideal quantised sine (no error, any state) | -344 to -355 (rounding) | -57.9 | 47.0 | 36.7 |

Same run, one longer FFT for the noise shape: 16384 points, bin 1491, seed 1:

| state | HD2 (dBc) | HD3 (dBc) | SFDR (dB) | SNDR (dB) |
|---|---|---|---|---|
| DEM off | -71.5 | -82.6 | 49.9 | 36.6 |
| DEM on | -91.4 | -77.0 | 49.9 | 36.6 |
| DEM on, ISI scrambling, N_delay 16 | -103.3 | -77.0 | 49.9 | 36.6 |
| DEM on, ISI scrambling, N_delay 256 | -87.2 | -77.0 | 49.9 | 36.6 |

What the runs give:
- At 6 bits the quantisation of the sine sets SFDR (47 dB), SNDR (36.7 dB) and HD3 in every state, and
  all its harmonics fall on odd bins; the paper's 14-bit DAC had no such floor. Only the even bins, HD2
  among them, show the error model alone (the PNGs draw odd bins grey and even bins blue).
- DEM off: the output is periodic, every error lands on a harmonic; HD2 -69.7 dBc median. DEM on: the
  mismatch becomes noise and HD2 falls to -80.9 dBc median at 256 points, -91.4 dBc in the long FFT.
  What stays at HD2 with DEM on is ISI, the second-order term of Section IV that DEM does not remove: with
  the time-constant sigma set to 0 it goes. A short script at commit 705bc24 (the experiment's own
  functions, 16384 points, bin 1491, not kept in the tree) gave, seeds 1 / 2 / 3, HD2 with DEM on of
  -91.4 / -85.0 / -80.6 dBc at tau sigma 5 % and -110.8 / -99.9 / -110.3 dBc at 0; with ISI scrambling
  at N_delay 16, -103.3 / -113.5 / -117.0 dBc at 5 %.
- ISI scrambling at N_delay 16 turns that HD2 into noise in the long FFT (-103.3 dBc). At N_delay 256
  an episode comes every 136 clocks on average (a mean wait of 128.5 plus 8 offline clocks), so each
  element is swapped only about 8 times in the 16384-clock record, too few for the swap to average, and
  HD2 stays (-87.2 dBc); a longer record was not run.
- At 256 points the error model's noise is about -80 dBc a bin, so DEM on and both scrambling states
  read alike (medians -78 to -81 dBc): the 256-point HD2 of the stretch row will not show the benefit
  of scrambling at this size of error. This is reported as found; the stretch row is taken on the
  transistor DAC and stays on the unmet list.

Each printed figure is compared by a test with an independent least-squares sine fit at f, 2f and 3f,
tightly enough to catch a factor of 2 in power, 10 against 20 log and a wrong bin
(`tests/test_model_spectra.py`).

## Speed
`python3 -m inscram.model bench` at commit 705bc24 (65,536 random codes, best of 3; python 3.11.7,
numpy 2.4.6, this 8-core x86_64 machine, shared with other runs): DEM on with ISI scrambling at N_delay
16, 415,060 cycles a second (0.16 s for 65,536 cycles); DEM off 6.2 million a second. A second run gave
359,826 and 5.9 million. The tree is vectorised over all cycles with numpy (the LFSR's words do not
depend on the data, so they are computed for the whole run first); the scrambler is a per-clock Python
loop and takes most of the time. A researcher's encoder that implements only `select` runs one Python
call a clock.
