* inscram unit cell and its ringed tile: plain-SPICE view emitted by cells/unitcell/gen.py (Hdl21).
* Regenerate with `make netlist BLOCK=unitcell`; tests compare this file with the generator's output.
* Ports: outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp
* Parameters: weight=4, w_src=2.945, l_src=3.27, w_cas=2, l_cas=0.5, w_sw=0.5, l_sw=0.15, w_swap=0.5, l_swap=0.15
.SUBCKT unitcell_w4
+ outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp 
* No parameters

xm1
+ cs vbn vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.945' l='3.27' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='4' m='4' 

xm2
+ cm vcas cs vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='4' m='4' 

xm3a
+ x ga1 cm vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm3b
+ x gb1 cm vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm4a
+ y ga2 cm vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm4b
+ y gb2 cm vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm5a
+ vdda gao cm vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm5b
+ vdda gbo cm vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm6
+ outp nswp x vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm9
+ outn nswp y vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm7
+ outn swp x vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm8
+ outp swp y vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT unitcell_w4_tile
+ outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp 
* No parameters

xlive
+ outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp 
+ unitcell_w4
* No parameters


xdummy1
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy2
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy3
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy4
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy5
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy6
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy7
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


xdummy8
+ vss vss vdda vss vss vss vss vss vss vss vss vss vss vss 
+ unitcell_w4
* No parameters


.ENDS

