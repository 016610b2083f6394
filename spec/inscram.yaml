# inscram specification: the one file every verdict of the project reads.
# Its rows, supplies, corners and clock are the specification table's (the brief's "Binding rows" and
# "Stretch rows"); tests/test_spec.py holds every value below against the brief's item list in
# ../shared/spec/items.yaml and fails on any difference. No limit here is ever eased.
#
# Definitions (ISI scrambling paper of the dissertation on ISI in DEM DACs, Section III): the LSB is the
# differential step, Idiff = Ip - In moves 2.4 uA per code, made of two 1.2 uA halves (the weight-1 cell's
# 1.2 uA leaves one output and joins the other). A weight-k cell carries k x 1.2 uA. Full scale is the
# differential span Idiff(63) - Idiff(0) = 63 x 2.4 = 151.2 uA; the encoder's cells carry 75.6 uA in all.
# Static figures (DNL, INL, full scale) and the 31 to 32 step are taken with DEM off.

definitions:
  lsb_ua: 2.4
  lsb_half_ua: 1.2
  full_scale_ua: 151.2
  array_current_ua: 75.6
  static_figures_dem: "off"

supplies: {vdda_v: 1.2, vddd_v: 1.8, vref_v: 0.6, clock_msps: 50}
array: {unary_count: 15, unary_weight: 4, binary_weights: [1, 2]}
inputs: {code_bits: 6, lfsr_seed_bits: 16, trim_bits: 5}
error_model: {msb_mismatch_sigma_pct: 0.3, tau_sigma_pct: 5}
mc_samples_ci: 40
timing: {clock_period_ns: 20}

corners:
  mos_all: [tt, ss, ff, sf, fs]
  resistor_all: [low, nominal, high]
  temp_c_nominal: 27
  row.dnl: {mos: [tt, ss, ff], resistor: [nominal]}
  row.inl: {mos: [tt, ss, ff], resistor: [nominal]}
  row.full_scale_error: {mos: [tt, ss, ff], resistor: [low, nominal, high]}
  row.settling: {mos: [tt, ss, ff, sf, fs], resistor: [low, nominal, high]}
  row.supply_current: {mos: [tt, ss, ff, sf, fs], resistor: [low, nominal, high]}
  extraction_rc: {each_mos_corner: nominal}

# The specification table. `met: false` rows wait on the unmet list (printed, not failing); a row turns
# `met: true` once measured inside its limit, and from then on a miss fails CI.
binding:
  row.dnl: {limit: {max_abs_lsb: 0.5, samples: 40, corners: [tt, ss, ff]}, met: true}
  row.inl: {limit: {max_abs_lsb: 0.5, method: endpoint, dem: off, samples: 40, corners: [tt, ss, ff]}, met: true}
  row.full_scale_error: {limit: {max_pct: 1.5, of_ua: 151.2, temp_c: 27}, met: true}
  row.settling: {limit: {from_code: 31, to_code: 32, band_lsb: 0.5, max_ns: 10, view: extracted}, met: false}
  row.supply_current: {limit: {max_ua: 260}, met: false}
  row.area: {limit: {max_mm2: 0.025}, met: false}
stretch:
  stretch.hd2_isi: {fft_points: 256, measured: true}
  stretch.sfdr: {measured: true}
  stretch.opamp_loop: {measured: true}
  stretch.fs_drift: {temp_c: [-40, 125], measured: true}

# The reference model's behavioural error model and the dissertation's experiment ("The Effects of
# Inter-Symbol Interference in Dynamic Element Matching DACs", Sections III and IV), at 6 bits. The
# sigmas are the brief's (error_model above, for the weight-4 elements); the rest are the project's
# choices, derived in docs/model.md. The spectra are printed and gate nothing.
model:
  tau_nominal_ns: 0.45          # the unit cell's extracted tt 1 % settling, 2.055 ns, over ln(100)
  sigma_scaling: inverse_sqrt_weight   # b1 and b0 take 0.3 % x sqrt(4/2) and sqrt(4/1); tau sigma 5 % on every element
  experiment:
    amplitude_dbfs: -1
    bin_fraction: 0.091         # the odd bin nearest 0.091 x points (coherent, every code exercised)
    fft_points: 256
    long_fft_points: 16384
    seeds: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    n_delay: [16, 256]

# Blocks that exist, with their own figures. A block's figure limit is derived from the table above in
# writing (docs/unitcell.md, "Limits of the cell's figures"); every block figure is gating.
blocks:
  unitcell:
    top: unitcell_tile
    corners: [tt, ss, ff]
    resistor: nominal
    temp_c: 27
    views: [schematic, extracted]
    figures:
      cell.ion_error:
        what: "on current of the weight-1 cell against the ideal 1.2 uA bench reference, (I/1.2 uA - 1), the larger in size of outputs held at 0.6 V and 1.2 V"
        unit: "%"
        min: -3.0
        max: 3.0
      cell.steer_leak:
        what: "worst current on an output that should carry none, over the 12 legal switch and swap states, as a share of the cell current"
        unit: "%"
        min: 0.0
        max: 1.0
      cell.settle:
        what: "worst time after a switch edge for an output current to stay within 1 % of the cell current of its final value, 7.9 kohm bench load"
        unit: "ns"
        min: 0.0
        max: 5.0
    signoff: [layout_check, magic_drc, klayout_drc, lvs, pex, resim]
    klayout_groups: [feol, beol, offgrid, floating_met, sram_included]   # see signoff/klayout_drc.sh
    bench: cells.unitcell.bench   # the block's bench module, run by the sign-off once per view and corner
  array:
    top: inscram_array
    corners: [tt, ss, ff]
    resistor: nominal
    temp_c: 27
    views: [schematic, extracted]
    figures:                      # limits from the binding rows (flow.spec fills them); 40 seeds a corner and view
      row.dnl:
        row: row.dnl
        what: "worst |DNL| over the specification's 40 Monte Carlo samples (seeds 1..40) of the array's static transfer, DEM off, at the corner, on the view (cells.array.rows)"
      row.inl:
        row: row.inl
        what: "worst |INL| (endpoint) over the same samples"
    signoff: [layout_check, magic_drc, klayout_drc, lvs, pex, resim]
    layout_check: check_array     # flow.layoutcheck: both rings and every element's centroid, from the drawn geometry
    klayout_groups: [feol, beol, offgrid, floating_met, sram_included]   # see signoff/klayout_drc.sh
    bench: cells.array.rows
  refloop:
    top: inscram_refloop
    corners: [tt, ss, ff, sf, fs]
    resistor: nominal
    temp_c: 27
    views: [schematic]
    figures:
      loop.phase_margin:
        what: "phase margin of the reference loop in the DAC top (Middlebrook's double injection between the sense line and the op-amp's input; data code 63, trim code 16), at each of the five MOS corners: at least the floor below which the loop's step response rings (docs/refloop.md, \"Stability\")"
        unit: "deg"
        min: 45.0
    signoff: []                   # not laid out yet: the unmet list names its layout steps
    bench: cells.refloop.bench
  driver:
    top: inscram_drv
    corners: [tt, ss, ff, sf, fs]
    resistor: nominal
    temp_c: 27
    views: [schematic, extracted]
    figures:                      # derived in docs/driver.md, "Figures and limits"
      drv.edge:
        what: "worst 10-90 % time of any edge of the eight gate lines, the driver loading one weight-1 unit cell and the wire estimate on each line, at the clock (50 MS/s, 100 ps logic edges)"
        unit: "ps"
        min: 0.0
        max: 200.0
      drv.crossing:
        what: "lowest voltage at which the rising and the falling quad gate of a handover cross, over every clock edge, in % of the 1.2 V swing: make before break"
        unit: "%"
        min: 50.0
      drv.cell_settle:
        what: "worst time from a clock edge until an output current of the driven unit cell stays within 1 % of the cell current of its value at the next clock edge, 7.9 kohm bench load (cell.settle's limit)"
        unit: "ns"
        min: 0.0
        max: 5.0
    signoff: [layout_check, magic_drc, klayout_drc, lvs, pex, resim]
    layout_check: cells.driver.layoutcheck   # its own module: the cell tiles under the array's switch row
    guard_ring: false             # drawn to sit in a row under the array's switch row, inside one ring around both (not built yet): no ring of its own
    klayout_groups: [feol, beol, offgrid, floating_met, sram_included]   # see signoff/klayout_drc.sh
    bench: cells.driver.bench

# What exists for each id of the brief's item list. Every id here is printed by `make unmet`; the
# not_applicable ids are printed with their reason and are not unmet.
status:
  row.dnl: "met: worst |DNL| 0.2532 LSB (code 36, seed 19, ff) on the array's schematic and 0.2577 LSB (code 8, seed 2, ff) on its extracted layout, each over the 40 seeds at tt, ss and ff with the kit's mismatch (make signoff BLOCK=array, the clean-clone CI run at ddd8804; docs/array.md); gates CI on both views"
  row.inl: "met: worst |INL| 0.3476 LSB endpoint, DEM off (code 36, seed 19, ff) on the schematic and 0.2592 LSB (code 15, seed 12, ff) on the extracted layout, over the same samples (make signoff BLOCK=array, the clean-clone CI run at ddd8804; docs/array.md); gates CI on both views"
  row.full_scale_error: "met: worst +0.464 % (ff_high) after the trim search at the nine corners tt, ss, ff x low, nominal, high resistors, 27 C, on the DAC's schematic top (reference loop and array; make fs in the shared run of tests/test_dac_fs.py on 4828f11, the same in the clean-clone CI run of 3edf7af; the reference loop's page, section 'The full-scale row'); gates CI. Over 40 Monte Carlo dice at tt the worst is -0.756 % (seed 34), no die out of codes (printed). Not laid out, so not extracted"
  row.settling: "unmet: the array is laid out and extracted, and its 31 -> 32 step settles to 0.5 LSB in 0.565 ns at tt with ideal 100 ps gate edges (nominal devices; make signoff BLOCK=array, the clean-clone CI run at ddd8804, docs/array.md), but the switch drivers are not in the array and the row asks for all fifteen corners of the extracted DAC; the switch driver is a signed-off block of its own (make signoff BLOCK=driver: its driven cell settles in at most 3.915 ns from the clock edge on the schematic and 4.125 ns on its extracted layout over the five MOS corners, drv.cell_settle) but is not yet placed under the array"
  row.supply_current: "unmet: measured on the DAC top at its trimmed code, all 64 codes, 15 corners: 107.10 uA at most (fs_low, code 28; the same run of make fs), but the switch drivers are not in the DAC top and their current is not in it; the switch driver alone (schematic, one driver with its cell, make driver) draws 3.33 to 3.46 uA from vdda at 50 MS/s over the five MOS corners, about 62 uA for 18, an estimate until the drivers sit in the DAC top"
  row.area: "unmet: the array is laid out (guard ring outline 125.20 x 84.51 um, 0.010581 mm2, printed by make signoff BLOCK=array) and so is the unit cell tile; the switch driver is laid out as one cell of 6.600 x 45.345 um (0.000299 mm2; 18 of them 0.005387 mm2); the reference loop and the DAC top are not"
  stretch.hd2_isi: "measured: on the transistors (make hd2, the RTL in d_cosim driving the DAC's schematic top, 10 Monte Carlo dice at tt, a -1 dBFS sine at bin 23, a coherent 256-point FFT of Ip - In averaged over each clock; docs/cosim.md, the run with the code of commit 5577750): median HD2 -59.7 dBc with DEM off (-78.1 .. -50.0 over the dice), -75.4 with DEM on (-97.3 .. -64.5), -71.3 with ISI scrambling at N_delay 16 (-82.3 .. -62.0) and -73.0 at N_delay 256 (-99.0 .. -62.8); the dynamic (ISI) part alone -73.6, -80.6, -77.4, -77.9 dBc; the reference model with each die's measured element currents and fitted time constants within 3 dB in 28 of the 40 figures. Those element currents were read at the end of each state's sixth clock, unsettled and not the elements' currents; the element bench now reads period averages at 16 clocks (within 0.377 mLSB of an operating point of die 9): die 9 again gives static -73.2 and dynamic -73.7 dBc with DEM off (-68.1 and -68.7 in the table), the model within 1.1 dB of the transistors (docs/cosim.md, 'The split with settled element currents'); the other nine dice not yet run again. Printed, gating nothing"
  stretch.sfdr: "measured: on the transistors with stretch.hd2_isi (make hd2, docs/cosim.md): median SFDR 47.0 dB with DEM off (46.9 .. 47.2), 46.8 with DEM on (45.7 .. 47.8), 46.9 with ISI scrambling at N_delay 16 and 256; at -1 dBFS and 256 points the 6-bit quantisation sets it (HD3 about -52 dBc, SNDR about 36.4 dB). Printed, gating nothing"
  stretch.opamp_loop: "measured: loop gain 61.2..69.9 dB, unity gain 5.0..6.7 MHz, phase margin 63.5..66.4 deg, gain margin 11.2..13.9 dB over tt, ss, ff, sf, fs (Middlebrook double injection in the DAC top, make loop, docs/refloop.md); the op-amp alone (LC break, tt): 53.4 dB, unity gain 1.20 MHz. The project's block figure loop.phase_margin (>= 45 deg) gates"
  stretch.fs_drift: "measured: at tt, trimmed at 27 C, the full scale moves -0.22 % at -40 C and +0.80 % at 125 C (make fs in the shared run of tests/test_dac_fs.py on 4828f11); the kit's res_xhigh_po model as ngspice-45 runs it holds its value within 0.1 % from -40 to 125 C (its temperature coefficient does not take effect on the model's expression-valued body resistor), so this is the drift of the MOS devices only and understates the silicon's"
  inv.weights_sum: "built: checked on every clock of every co-simulation on the probes ngspice recorded (inscram.cosim), and on the RTL's probes in Icarus; planted RTL patches fail it (docs/cosim.md)"
  inv.model_bits: "built: the RTL's outputs equal the model's bit for bit in Icarus on every clock (tests/test_rtl.py), and the probes and the 144 gate nodes recorded in every co-simulation equal the model's (docs/cosim.md)"
  inv.dem_off_memoryless: "built: checked on every clock of every DEM-off co-simulation on the recorded probes; a planted one-clock memory in the RTL fails it (docs/cosim.md)"
  inv.swap_as_reference: "built: checked on every clock of every co-simulation on the recorded swap probes; a planted swap toggle while online fails it (docs/cosim.md)"
  model.segmented_array: "built: inscram.model, 18 elements b0, b1, u1..u15, aux in one order (docs/model.md)"
  model.tree_dem: "built: inscram.model.TreeEncoder, a 15-leaf tree of 14 switching blocks; the DEM property is a test (docs/model.md)"
  model.isi_scrambling: "built: inscram.model.scrambler, offline/auxiliary protocol with random wait and swap inversion (docs/model.md)"
  model.error_model: "built: inscram.model.errors and make spectra, the dissertation's experiment at 6 bits (docs/model.md)"
  rtl.encoder: "built: rtl/inscram_encoder.v, the thermometer and the model's tree bit for bit (docs/rtl.md)"
  rtl.lfsr: "built: rtl/inscram_lfsr.v, 128 steps a clock, eight words as the model uses them (docs/rtl.md)"
  rtl.scrambler: "built: rtl/inscram_scrambler.v, offline/auxiliary protocol, N_delay a parameter (docs/rtl.md)"
  rtl.trim_register: "built: rtl/inscram_trim.v, 5-bit register and 32 one-hot tap selects (docs/rtl.md); its decoder's table, read from the RTL in Icarus (inscram.rtl.trim_table), sets the trim string's tap switches in the DAC top's benches (docs/refloop.md)"
  rtl.icarus_vs_model: "built: every output bit on every clock against the model in Icarus, DEM and scrambling off/on, three seeds, five sequences, a trim sweep (tests/test_rtl.py, make rtl)"
  rtl.dcosim: "built: the RTL built by vlnggen in one d_cosim instance drives the DAC's schematic top (the reference loop, its trim string and the array) in ngspice, on nominal devices or a Monte Carlo die, with an Icarus-vector fallback (make cosim, docs/cosim.md)"
  gen.unit_cell: "partly built: Hdl21 generator of the weight-k cell (k unit source and cascode devices) and its ringed tile (cells/unitcell/gen.py); signed off at weight 1 only; the weight 2 and 4 views are the generator's, used by the sizing's checks, not laid out (the array is built of weight-1 unit sources)"
  gen.array: "partly built: Hdl21 generator cells/array/gen.py (18 elements in the model's order, each its weight's count of unit sources and one switch cell; a self-biased cascode reference from one current input with its replica units in the array; the floor plan's dummies; two res_high_po_1p41 loads), its plain-SPICE view, and its layout (cells/array/layout.py), signed off by make signoff BLOCK=array; no ideal element inside it. Still bench elements: the 144 switch and swap gate levels (ideal sources in the array's and the DAC top's benches, dac_bridge levels in the co-simulation, until the switch drivers, a signed-off block of their own today (cells/driver, make signoff BLOCK=driver), sit in the array) and, in the array's own benches, the reference current into iref (in the DAC top and the co-simulation it comes from the reference loop, whose external 0.6 V reference and 1.2 V supply are the bench's)"
  gen.opamp_bias_loop: "built: Hdl21 generator cells/refloop/gen.py: the two-stage Miller op-amp (pfet_01v8_lvt pair at L = 0.5 um, cap_mim_m3_1 compensation with a res_xhigh_po nulling resistor, a resistor-set bias), the pass and copy devices and the loop forcing the external 0.6 V across the selected tap; the DAC's schematic top cells/dac/gen.py joins it to the array; both plain-SPICE views committed and held equal; no ideal element inside (docs/refloop.md). Not laid out"
  gen.trim_string: "built: the res_xhigh_po_1p41 string with 32 force/sense (Kelvin) taps and their nfet_01v8 switches on the decoder's one-hot lines, in cells/refloop/gen.py; its range and step sized from code (cells/refloop/sizing.py) from the resistor corners, the MOS corners and the Monte Carlo spread, 2 codes spare at each end (docs/refloop.md). Not laid out"
  gen.gmid_sizing: "partly built: by gm/ID from code: the unit cell's current source (cells/unitcell/sizing.py) and the reference loop's op-amp and pass devices (cells/refloop/sizing.py, tables of the kit's lvt devices at the five MOS corners); the unit cell's cascode, switches and swap devices are still fixed parameters; the switch driver's output stages are sized from the kit's drive currents and the loads (cells/driver/sizing.py), not by gm/ID"
  gen.plain_spice_fallback: "built: every generator's plain-SPICE view is committed and held equal to its output by a test: the unit cell (weights 1, 2, 4), the array, the reference loop and the DAC top"
  layout.common_centroid: "built: the array's unit sources in common centroid (cells/array/floorplan.py, cells/array/layout.py): every weight-4 element and the bias replica on a quad symmetric about the centre, b1 on a pair, b0 at the centre; the layout check finds each centroid from the drawn geometry within 0.01 um; the gradient study measures it (make gradient, docs/array.md)"
  layout.dummy_ring: "built: a ring of 40 dummy units around the array's 9 x 9 core (and 10 inner dummies), and the 8 dummies of the unit cell tile; the layout check reads both from the drawn geometry"
  layout.guard_ring: "built: a closed p-tap guard ring around the array and its switches, loads and bias (and around the unit cell tile), joined to every vss rail"
  layout.check: "built: flow/layoutcheck.py checks both rings and, on the array, every element's centroid from the drawn geometry (connectivity traced in metal); planted cases fail it (tests/test_array_layout.py, tests/test_layout_drc.py); the switch driver's own check (cells/driver/layoutcheck.py: its pitch, its outputs under the switch cell's gate pads, its inputs and rails) fails its planted cases (tests/test_driver_signoff.py)"
  signoff.magic_drc: "partly built: runs on the unit cell tile, the array and the switch driver (0 errors, full style); not on the DAC top, which is not laid out"
  signoff.klayout_drc: "partly built: runs on the unit cell tile, the array and the switch driver (0 errors; feol, beol, offgrid, floating_met); not on the DAC top, which is not laid out"
  signoff.lvs: "partly built: runs on the unit cell tile, the array (hierarchical: the unit source, dummy and switch cells and the top match, pins and pin order, no property errors) and the switch driver (126 devices, pins, pin order, sizes); not on the DAC top"
  signoff.pex: "partly built: Magic RC extraction of the unit cell tile, of the array and of the switch driver; not of the DAC top"
  signoff.resim: "partly built: the unit cell's three figures, and row.dnl and row.inl over the 40 seeds at tt, ss and ff, re-simulated on the extracted tile and array; the switch driver's three figures at the five MOS corners on its extracted layout (make signoff BLOCK=driver, in tests/test_driver_signoff.py's shared run on the working tree that added the driver's layout; docs/driver.md): every one within its limit but drv.edge at ss, 208.1 ps against 200 ps (the swap line's rise; the schematic's 142.2 ps), a listed miss until the sizing takes the extracted loads; the DAC top is not laid out, so row.full_scale_error is not re-simulated extracted"
  view.symbol: "not built"
  view.lef: "not built"
  view.veriloga: "not built"
  view.datasheet: "not built"
  ci.mc_full: "built: make mc-full N=<samples> runs seeds 1..N at tt, ss and ff with the same code as make mc, each corner's seeds split over the cores; CI runs the 40 (tests/test_array.py)"
  api.python_drive: "built: inscram.cosim.run(codes, die=N) drives the DAC's schematic top (reference loop, trim string, array with its bias and res_high_po loads) from Python through the RTL in d_cosim, on nominal devices or on Monte Carlo die N of the kit's mismatch on every device (the die make mc draws as seed N: die 9's levels are make mc's seed-9 transfer within 0.05 LSB, tests/test_cosim_die.py), every check on every clock (docs/cosim.md). Bench elements named: the 1.2 V supply and the external 0.6 V reference (ideal sources, ramped up), the 144 gate levels and 32 trim lines (dac_bridge, until the switch drivers sit in the DAC top), two 0 V sources reading the load currents"
  api.encoder_swap: "built: inscram.cosim.run(codes, encoder=..., die=N) drives the DAC's schematic top from any inscram.model.Encoder through d_source, on nominal devices or a Monte Carlo die (tests/test_cosim_faults.py runs a data-weighted-averaging encoder written in the test on die 9); the bench elements are those of api.python_drive"
  fault.unary_w_plus20: "built: tests/cases/array/unary_w_plus20.patch widens u8's source devices by 20 % in a copy of the array generator; the 40 seeds at tt fail row.dnl at code 32 (tests/test_array.py)"
  fault.unit_drain_open: "built: one unit's drain opened in the array's layout (the via2 on u8_1's drain pad not drawn, tests/cases/array_faults/unit_drain_open.patch) fails LVS, and its extracted static transfer over the 40 seeds at tt fails row.dnl at code 32 (-1.17 LSB at worst); a drain opened in the unit cell tile fails LVS too (tests/test_array_signoff_faults.py, tests/test_lvs.py)"
  fault.trim_bits_swapped: "built: the planted patch (tests/cases/rtl/trim_bits_swapped.patch) fails the decoder's comparison with the model in Icarus, and through the decoder's table it fails row.full_scale_error at tt_low (-1.582 %, the search's code 6 lands on tap 5, in the clean-clone CI runs of 600f333 and 3edf7af, and with the search inside ngspice in the shared run of tests/test_dac_fs.py on 4828f11; make fs --rows-only on the patched copy, tests/test_dac_fs.py)"
  fault.encoder_frozen: "built: the planted patch (tests/cases/rtl/encoder_frozen.patch) fails the Icarus comparison and the co-simulation's invariant check (weights_sum)"
  fault.guard_ring_deleted: "built: the guard ring deleted fails the layout check on the array and on the unit cell tile; a dummy ring with one dummy removed fails it too (tests/test_array_layout.py, tests/test_layout_drc.py)"
  fault.key_device_missized: "built: the switch driver's quad pull-up (the device whose width the sizing gives for the rising gate edge) at the kit's minimum width in a copy of its view (tests/cases/driver/quad_pullup_missized.patch) fails drv.edge (1310 ps against 200 ps) and drv.crossing (29.18 % against 50 %), figures of the specification's block driver, at tt (tests/test_driver.py; the switch driver page, 'Planted fault'); fault.unary_w_plus20 is the array's own mis-size"
  fault.layout_net_short: "built: two nets shorted in the layout fail LVS on the array (two elements' drain tracks joined) and on the unit cell tile (tests/test_array_signoff_faults.py, tests/test_lvs.py)"
  fault.layout_net_open: "built: a net opened in the layout fails LVS on the array (a row's vbn line cut from its spine; a unit's drain, fault.unit_drain_open) and on the unit cell tile (tests/test_array_signoff_faults.py, tests/test_lvs.py)"
  fault.spacing_cut: "built: a spacing cut fails Magic and KLayout DRC on the array (two channel lines 0.25 um apart, met3.2) and on the unit cell tile (tests/test_array_signoff_faults.py, tests/test_layout_drc.py)"
  damage.lvs_wl_tolerance: "built: a device's W just past the setup's 1 % tolerance fails LVS and just inside passes, on the array (the unit source's M1, 2.975 and 2.915 um fail, 2.970 and 2.920 pass) and on the unit cell tile (tests/test_array_signoff_faults.py, tests/test_lvs.py)"
  damage.lvs_ports_swapped: "built: two ports swapped in a subcircuit line fail LVS alone: the array's top line (the parser's port-order compare), its unit source's and switch cell's lines (pin matching), and the unit cell tile's (tests/test_array_signoff_faults.py, tests/test_lvs.py)"
  p2.folded_cascode_tia: "not built (phase 2)"
  p2.min_switching_selection: "not built (phase 2)"
  p2.calibration_hd2: "not built (phase 2)"
  p2.gate_level_controller: "not built (phase 2)"
not_applicable:
  na.memory_pattern_test: "inscram holds no memory array"
  na.liberty: "the brief's views hold no Liberty file; if one is added, each entry type is compared with simulation"
  na.sdc_derates_until_gate_level: "no static timing until the gate-level controller of phase 2; it then takes the 20 ns clock of timing.clock_period_ns"
