* inscram unit cell bench: on current
* Figure: cell.ion_error.
* Template: cells.unitcell.bench fills every field in double braces and runs the deck in its own run folder.
* The weight-1 cell's live copy in the ringed tile steers to node 1 in phase a, not swapped, so its
* current leaves through outp. Both outputs are held by ideal sources, first at 0.6 V, then at 1.2 V.
.lib {{PDK_LIB}} {{CORNER}}
.include {{DUT}}
.temp 27

* Bias: the ideal bench reference current enters the drain of a replica cascode (w=2 l=0.5) stacked on a
* replica source of the cell's M1 size (cells.unitcell.sizing, filled in by cells.unitcell.bench); the
* replica source's gate is tied to that drain, which is vbn. vcas comes from an ideal source.
Iref 0 vbn {{IREF}}
XR1 rcs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={{W_SRC}} l={{L_SRC}} nf=1 m=1 mult=1 ad={{AD_SRC}} as={{AD_SRC}} pd={{PD_SRC}} ps={{PD_SRC}} nrd={{NRD_SRC}} nrs={{NRD_SRC}}
XR2 vbn vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vcas vcas 0 {{VCAS}}

Vdda vdda 0 {{VDDA}}
Vss vss 0 0
Voutp outp 0 0.6
Voutn outn 0 0.6
Vga1 ga1 0 {{VSW_HIGH}}
Vgb1 gb1 0 0
Vga2 ga2 0 0
Vgb2 gb2 0 0
Vgao gao 0 0
Vgbo gbo 0 0
Vswp swp 0 0
Vnswp nswp 0 {{VSWAP_HIGH}}

XDUT outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp unitcell_tile

.control
set num_threads=1
set numdgt=12
set noaskquit
echo "BEGIN inscram-bench ion" > meas.txt
op
let ion_vo06 = -i(voutp)
let ioth_vo06 = -i(voutn)
let vbn_vo06 = v(vbn)
print ion_vo06 ioth_vo06 vbn_vo06 >> meas.txt
alter voutp dc=1.2
alter voutn dc=1.2
op
let ion_vo12 = -i(voutp)
let ioth_vo12 = -i(voutn)
let vbn_vo12 = v(vbn)
print ion_vo12 ioth_vo12 vbn_vo12 >> meas.txt
echo "END inscram-bench ion" >> meas.txt
quit
.endc
.end
