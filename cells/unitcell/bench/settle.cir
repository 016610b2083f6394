* inscram unit cell bench: switching transient
* Figure: cell.settle.
* Template: cells.unitcell.bench fills every field in double braces (the gate waveforms and the per-edge
* measurement blocks come from its switching sequence) and runs the deck in its own run folder.
* Each output is loaded by an ideal resistor (RLOAD of cells.unitcell.bench) to 1.2 V through a 0 V sense
* source, so i(vsp) and i(vsn) are the currents into outp and outn.
.lib {{PDK_LIB}} {{CORNER}}
.include {{DUT}}
.temp 27

* Bias: as in the on-current bench (replica source and cascode fed by the ideal bench reference).
Iref 0 vbn {{IREF}}
XR1 rcs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={{W_SRC}} l={{L_SRC}} nf=1 m=1 mult=1 ad={{AD_SRC}} as={{AD_SRC}} pd={{PD_SRC}} ps={{PD_SRC}} nrd={{NRD_SRC}} nrs={{NRD_SRC}}
XR2 vbn vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vcas vcas 0 {{VCAS}}

Vdda vdda 0 {{VDDA}}
Vss vss 0 0
Vload vload 0 {{VDDA}}
Rlp vload lp {{RLOAD}}
Rln vload ln {{RLOAD}}
Vsp lp outp 0
Vsn ln outn 0

* Gate waveforms of the switching sequence (ideal edges).
{{GATE_SOURCES}}

XDUT outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp unitcell_tile

* KLU sparse solver: the same solution at every fixed step; the extracted tile's several thousand
* resistor nodes solve about four times faster than with ngspice's default solver.
.option klu

.control
set num_threads=1
set numdgt=12
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) i(vsp) i(vsn)
echo "BEGIN inscram-bench settle" > meas.txt
let band = {{BAND}}
* Per half period k: fp_k and fn_k are the currents at its end. For each edge k (start of half k),
* sp_k and sn_k are the time from the edge's start to the first sample after the last sample in
* [edge, end of half] whose current differs from that half's final value by more than the band.
{{EDGE_BLOCKS}}
echo "END inscram-bench settle" >> meas.txt
quit
.endc
.end
