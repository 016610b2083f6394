* inscram DAC schematic top: plain-SPICE view emitted by cells/dac/gen.py (Hdl21).
* Regenerate with `make netlist BLOCK=dac`; tests compare this file with the generator's output.
* Ports: outp outn vdda vss vref t0..t31, then the array's 144 gate ports (cells/array/design.py)
* The reference loop and the array are the subcircuits of their own views (cells/refloop, cells/array).
.SUBCKT inscram_opamp
+ vdda vss vinn vinp out 
* No parameters

xmpb
+ pb pb vdda vdda 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='21.05' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xrbias
+ pb vss vss 
+ sky130_fd_pr__res_xhigh_po_0p35
+ l='50.77' mult='1' m='1' 

xmp5
+ tail pb vdda vdda 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='21.05' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp1
+ o1a vinn tail tail 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='83.65' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp2
+ o1 vinp tail tail 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='83.65' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmn3
+ o1a o1a vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.05' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmn4
+ o1 o1a vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.05' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmn6
+ out o1 vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='8.4' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp7
+ out pb vdda vdda 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='21.05' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='4' m='4' 

xcc
+ out cz 
+ sky130_fd_pr__cap_mim_m3_1
+ w='34.5' l='34.5' mf='1' 

xrz
+ cz o1 vss 
+ sky130_fd_pr__res_xhigh_po_0p35
+ l='2.29' mult='1' m='1' 

.ENDS

.SUBCKT inscram_trim_string
+ force sense vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 
* No parameters

xrs0
+ n0 n1 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.72' mult='1' m='1' 

xrs1
+ n1 n2 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.695' mult='1' m='1' 

xrs2
+ n2 n3 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.665' mult='1' m='1' 

xrs3
+ n3 n4 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.64' mult='1' m='1' 

xrs4
+ n4 n5 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.61' mult='1' m='1' 

xrs5
+ n5 n6 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.585' mult='1' m='1' 

xrs6
+ n6 n7 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.56' mult='1' m='1' 

xrs7
+ n7 n8 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.535' mult='1' m='1' 

xrs8
+ n8 n9 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.51' mult='1' m='1' 

xrs9
+ n9 n10 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.485' mult='1' m='1' 

xrs10
+ n10 n11 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.46' mult='1' m='1' 

xrs11
+ n11 n12 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.435' mult='1' m='1' 

xrs12
+ n12 n13 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.41' mult='1' m='1' 

xrs13
+ n13 n14 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.39' mult='1' m='1' 

xrs14
+ n14 n15 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.365' mult='1' m='1' 

xrs15
+ n15 n16 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.345' mult='1' m='1' 

xrs16
+ n16 n17 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.32' mult='1' m='1' 

xrs17
+ n17 n18 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.3' mult='1' m='1' 

xrs18
+ n18 n19 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.275' mult='1' m='1' 

xrs19
+ n19 n20 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.255' mult='1' m='1' 

xrs20
+ n20 n21 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.235' mult='1' m='1' 

xrs21
+ n21 n22 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.215' mult='1' m='1' 

xrs22
+ n22 n23 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.195' mult='1' m='1' 

xrs23
+ n23 n24 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.175' mult='1' m='1' 

xrs24
+ n24 n25 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.155' mult='1' m='1' 

xrs25
+ n25 n26 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.135' mult='1' m='1' 

xrs26
+ n26 n27 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.12' mult='1' m='1' 

xrs27
+ n27 n28 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.1' mult='1' m='1' 

xrs28
+ n28 n29 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.08' mult='1' m='1' 

xrs29
+ n29 n30 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.065' mult='1' m='1' 

xrs30
+ n30 n31 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='1.045' mult='1' m='1' 

xrs31
+ n31 b1 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xrs32
+ b1 b2 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xrs33
+ b2 b3 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xrs34
+ b3 b4 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xrs35
+ b4 b5 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xrs36
+ b5 b6 vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xrs37
+ b6 vss vss 
+ sky130_fd_pr__res_xhigh_po_1p41
+ l='9.405' mult='1' m='1' 

xmsf0
+ force t0 n0 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss0
+ sense t0 n0 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf1
+ force t1 n1 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss1
+ sense t1 n1 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf2
+ force t2 n2 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss2
+ sense t2 n2 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf3
+ force t3 n3 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss3
+ sense t3 n3 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf4
+ force t4 n4 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss4
+ sense t4 n4 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf5
+ force t5 n5 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss5
+ sense t5 n5 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf6
+ force t6 n6 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss6
+ sense t6 n6 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf7
+ force t7 n7 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss7
+ sense t7 n7 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf8
+ force t8 n8 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss8
+ sense t8 n8 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf9
+ force t9 n9 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss9
+ sense t9 n9 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf10
+ force t10 n10 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss10
+ sense t10 n10 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf11
+ force t11 n11 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss11
+ sense t11 n11 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf12
+ force t12 n12 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss12
+ sense t12 n12 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf13
+ force t13 n13 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss13
+ sense t13 n13 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf14
+ force t14 n14 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss14
+ sense t14 n14 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf15
+ force t15 n15 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss15
+ sense t15 n15 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf16
+ force t16 n16 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss16
+ sense t16 n16 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf17
+ force t17 n17 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss17
+ sense t17 n17 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf18
+ force t18 n18 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss18
+ sense t18 n18 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf19
+ force t19 n19 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss19
+ sense t19 n19 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf20
+ force t20 n20 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss20
+ sense t20 n20 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf21
+ force t21 n21 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss21
+ sense t21 n21 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf22
+ force t22 n22 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss22
+ sense t22 n22 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf23
+ force t23 n23 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss23
+ sense t23 n23 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf24
+ force t24 n24 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss24
+ sense t24 n24 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf25
+ force t25 n25 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss25
+ sense t25 n25 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf26
+ force t26 n26 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss26
+ sense t26 n26 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf27
+ force t27 n27 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss27
+ sense t27 n27 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf28
+ force t28 n28 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss28
+ sense t28 n28 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf29
+ force t29 n29 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss29
+ sense t29 n29 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf30
+ force t30 n30 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss30
+ sense t30 n30 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmsf31
+ force t31 n31 vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmss31
+ sense t31 n31 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT inscram_refloop
+ vdda vss vref iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 
* No parameters

xamp
+ vdda vss vref sense pg 
+ inscram_opamp
* No parameters


xmpf
+ force pg vdda vdda 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='17.45' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpc
+ iref pg vdda vdda 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='17.45' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xstring
+ force sense vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 
+ inscram_trim_string
* No parameters


.ENDS

.SUBCKT inscram_usrc
+ cm vbn vcas vss 
* No parameters

xm1
+ cs vbn vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.945' l='3.27' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2
+ cm vcas cs vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT inscram_sw
+ outp outn vdda vss cm ga1 gb1 ga2 gb2 gao gbo swp nswp 
* No parameters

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

.SUBCKT inscram_udummy
+ vss 
* No parameters

xm1
+ cs vss vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.945' l='3.27' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2
+ vss vss cs vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT inscram_array
+ outp outn vdda vss iref ga1_b0 gb1_b0 ga2_b0 gb2_b0 gao_b0 gbo_b0 swp_b0 nswp_b0 ga1_b1 gb1_b1 ga2_b1 gb2_b1 gao_b1 gbo_b1 swp_b1 nswp_b1 ga1_u1 gb1_u1 ga2_u1 gb2_u1 gao_u1 gbo_u1 swp_u1 nswp_u1 ga1_u2 gb1_u2 ga2_u2 gb2_u2 gao_u2 gbo_u2 swp_u2 nswp_u2 ga1_u3 gb1_u3 ga2_u3 gb2_u3 gao_u3 gbo_u3 swp_u3 nswp_u3 ga1_u4 gb1_u4 ga2_u4 gb2_u4 gao_u4 gbo_u4 swp_u4 nswp_u4 ga1_u5 gb1_u5 ga2_u5 gb2_u5 gao_u5 gbo_u5 swp_u5 nswp_u5 ga1_u6 gb1_u6 ga2_u6 gb2_u6 gao_u6 gbo_u6 swp_u6 nswp_u6 ga1_u7 gb1_u7 ga2_u7 gb2_u7 gao_u7 gbo_u7 swp_u7 nswp_u7 ga1_u8 gb1_u8 ga2_u8 gb2_u8 gao_u8 gbo_u8 swp_u8 nswp_u8 ga1_u9 gb1_u9 ga2_u9 gb2_u9 gao_u9 gbo_u9 swp_u9 nswp_u9 ga1_u10 gb1_u10 ga2_u10 gb2_u10 gao_u10 gbo_u10 swp_u10 nswp_u10 ga1_u11 gb1_u11 ga2_u11 gb2_u11 gao_u11 gbo_u11 swp_u11 nswp_u11 ga1_u12 gb1_u12 ga2_u12 gb2_u12 gao_u12 gbo_u12 swp_u12 nswp_u12 ga1_u13 gb1_u13 ga2_u13 gb2_u13 gao_u13 gbo_u13 swp_u13 nswp_u13 ga1_u14 gb1_u14 ga2_u14 gb2_u14 gao_u14 gbo_u14 swp_u14 nswp_u14 ga1_u15 gb1_u15 ga2_u15 gb2_u15 gao_u15 gbo_u15 swp_u15 nswp_u15 ga1_aux gb1_aux ga2_aux gb2_aux gao_aux gbo_aux swp_aux nswp_aux 
* No parameters

xb0_1
+ cm_b0 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_b0
+ outp outn vdda vss cm_b0 ga1_b0 gb1_b0 ga2_b0 gb2_b0 gao_b0 gbo_b0 swp_b0 nswp_b0 
+ inscram_sw
* No parameters


xb1_1
+ cm_b1 vbn iref vss 
+ inscram_usrc
* No parameters


xb1_2
+ cm_b1 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_b1
+ outp outn vdda vss cm_b1 ga1_b1 gb1_b1 ga2_b1 gb2_b1 gao_b1 gbo_b1 swp_b1 nswp_b1 
+ inscram_sw
* No parameters


xu1_1
+ cm_u1 vbn iref vss 
+ inscram_usrc
* No parameters


xu1_2
+ cm_u1 vbn iref vss 
+ inscram_usrc
* No parameters


xu1_3
+ cm_u1 vbn iref vss 
+ inscram_usrc
* No parameters


xu1_4
+ cm_u1 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u1
+ outp outn vdda vss cm_u1 ga1_u1 gb1_u1 ga2_u1 gb2_u1 gao_u1 gbo_u1 swp_u1 nswp_u1 
+ inscram_sw
* No parameters


xu2_1
+ cm_u2 vbn iref vss 
+ inscram_usrc
* No parameters


xu2_2
+ cm_u2 vbn iref vss 
+ inscram_usrc
* No parameters


xu2_3
+ cm_u2 vbn iref vss 
+ inscram_usrc
* No parameters


xu2_4
+ cm_u2 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u2
+ outp outn vdda vss cm_u2 ga1_u2 gb1_u2 ga2_u2 gb2_u2 gao_u2 gbo_u2 swp_u2 nswp_u2 
+ inscram_sw
* No parameters


xu3_1
+ cm_u3 vbn iref vss 
+ inscram_usrc
* No parameters


xu3_2
+ cm_u3 vbn iref vss 
+ inscram_usrc
* No parameters


xu3_3
+ cm_u3 vbn iref vss 
+ inscram_usrc
* No parameters


xu3_4
+ cm_u3 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u3
+ outp outn vdda vss cm_u3 ga1_u3 gb1_u3 ga2_u3 gb2_u3 gao_u3 gbo_u3 swp_u3 nswp_u3 
+ inscram_sw
* No parameters


xu4_1
+ cm_u4 vbn iref vss 
+ inscram_usrc
* No parameters


xu4_2
+ cm_u4 vbn iref vss 
+ inscram_usrc
* No parameters


xu4_3
+ cm_u4 vbn iref vss 
+ inscram_usrc
* No parameters


xu4_4
+ cm_u4 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u4
+ outp outn vdda vss cm_u4 ga1_u4 gb1_u4 ga2_u4 gb2_u4 gao_u4 gbo_u4 swp_u4 nswp_u4 
+ inscram_sw
* No parameters


xu5_1
+ cm_u5 vbn iref vss 
+ inscram_usrc
* No parameters


xu5_2
+ cm_u5 vbn iref vss 
+ inscram_usrc
* No parameters


xu5_3
+ cm_u5 vbn iref vss 
+ inscram_usrc
* No parameters


xu5_4
+ cm_u5 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u5
+ outp outn vdda vss cm_u5 ga1_u5 gb1_u5 ga2_u5 gb2_u5 gao_u5 gbo_u5 swp_u5 nswp_u5 
+ inscram_sw
* No parameters


xu6_1
+ cm_u6 vbn iref vss 
+ inscram_usrc
* No parameters


xu6_2
+ cm_u6 vbn iref vss 
+ inscram_usrc
* No parameters


xu6_3
+ cm_u6 vbn iref vss 
+ inscram_usrc
* No parameters


xu6_4
+ cm_u6 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u6
+ outp outn vdda vss cm_u6 ga1_u6 gb1_u6 ga2_u6 gb2_u6 gao_u6 gbo_u6 swp_u6 nswp_u6 
+ inscram_sw
* No parameters


xu7_1
+ cm_u7 vbn iref vss 
+ inscram_usrc
* No parameters


xu7_2
+ cm_u7 vbn iref vss 
+ inscram_usrc
* No parameters


xu7_3
+ cm_u7 vbn iref vss 
+ inscram_usrc
* No parameters


xu7_4
+ cm_u7 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u7
+ outp outn vdda vss cm_u7 ga1_u7 gb1_u7 ga2_u7 gb2_u7 gao_u7 gbo_u7 swp_u7 nswp_u7 
+ inscram_sw
* No parameters


xu8_1
+ cm_u8 vbn iref vss 
+ inscram_usrc
* No parameters


xu8_2
+ cm_u8 vbn iref vss 
+ inscram_usrc
* No parameters


xu8_3
+ cm_u8 vbn iref vss 
+ inscram_usrc
* No parameters


xu8_4
+ cm_u8 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u8
+ outp outn vdda vss cm_u8 ga1_u8 gb1_u8 ga2_u8 gb2_u8 gao_u8 gbo_u8 swp_u8 nswp_u8 
+ inscram_sw
* No parameters


xu9_1
+ cm_u9 vbn iref vss 
+ inscram_usrc
* No parameters


xu9_2
+ cm_u9 vbn iref vss 
+ inscram_usrc
* No parameters


xu9_3
+ cm_u9 vbn iref vss 
+ inscram_usrc
* No parameters


xu9_4
+ cm_u9 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u9
+ outp outn vdda vss cm_u9 ga1_u9 gb1_u9 ga2_u9 gb2_u9 gao_u9 gbo_u9 swp_u9 nswp_u9 
+ inscram_sw
* No parameters


xu10_1
+ cm_u10 vbn iref vss 
+ inscram_usrc
* No parameters


xu10_2
+ cm_u10 vbn iref vss 
+ inscram_usrc
* No parameters


xu10_3
+ cm_u10 vbn iref vss 
+ inscram_usrc
* No parameters


xu10_4
+ cm_u10 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u10
+ outp outn vdda vss cm_u10 ga1_u10 gb1_u10 ga2_u10 gb2_u10 gao_u10 gbo_u10 swp_u10 nswp_u10 
+ inscram_sw
* No parameters


xu11_1
+ cm_u11 vbn iref vss 
+ inscram_usrc
* No parameters


xu11_2
+ cm_u11 vbn iref vss 
+ inscram_usrc
* No parameters


xu11_3
+ cm_u11 vbn iref vss 
+ inscram_usrc
* No parameters


xu11_4
+ cm_u11 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u11
+ outp outn vdda vss cm_u11 ga1_u11 gb1_u11 ga2_u11 gb2_u11 gao_u11 gbo_u11 swp_u11 nswp_u11 
+ inscram_sw
* No parameters


xu12_1
+ cm_u12 vbn iref vss 
+ inscram_usrc
* No parameters


xu12_2
+ cm_u12 vbn iref vss 
+ inscram_usrc
* No parameters


xu12_3
+ cm_u12 vbn iref vss 
+ inscram_usrc
* No parameters


xu12_4
+ cm_u12 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u12
+ outp outn vdda vss cm_u12 ga1_u12 gb1_u12 ga2_u12 gb2_u12 gao_u12 gbo_u12 swp_u12 nswp_u12 
+ inscram_sw
* No parameters


xu13_1
+ cm_u13 vbn iref vss 
+ inscram_usrc
* No parameters


xu13_2
+ cm_u13 vbn iref vss 
+ inscram_usrc
* No parameters


xu13_3
+ cm_u13 vbn iref vss 
+ inscram_usrc
* No parameters


xu13_4
+ cm_u13 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u13
+ outp outn vdda vss cm_u13 ga1_u13 gb1_u13 ga2_u13 gb2_u13 gao_u13 gbo_u13 swp_u13 nswp_u13 
+ inscram_sw
* No parameters


xu14_1
+ cm_u14 vbn iref vss 
+ inscram_usrc
* No parameters


xu14_2
+ cm_u14 vbn iref vss 
+ inscram_usrc
* No parameters


xu14_3
+ cm_u14 vbn iref vss 
+ inscram_usrc
* No parameters


xu14_4
+ cm_u14 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u14
+ outp outn vdda vss cm_u14 ga1_u14 gb1_u14 ga2_u14 gb2_u14 gao_u14 gbo_u14 swp_u14 nswp_u14 
+ inscram_sw
* No parameters


xu15_1
+ cm_u15 vbn iref vss 
+ inscram_usrc
* No parameters


xu15_2
+ cm_u15 vbn iref vss 
+ inscram_usrc
* No parameters


xu15_3
+ cm_u15 vbn iref vss 
+ inscram_usrc
* No parameters


xu15_4
+ cm_u15 vbn iref vss 
+ inscram_usrc
* No parameters


xsw_u15
+ outp outn vdda vss cm_u15 ga1_u15 gb1_u15 ga2_u15 gb2_u15 gao_u15 gbo_u15 swp_u15 nswp_u15 
+ inscram_sw
* No parameters


xaux_1
+ cm_aux vbn iref vss 
+ inscram_usrc
* No parameters


xaux_2
+ cm_aux vbn iref vss 
+ inscram_usrc
* No parameters


xaux_3
+ cm_aux vbn iref vss 
+ inscram_usrc
* No parameters


xaux_4
+ cm_aux vbn iref vss 
+ inscram_usrc
* No parameters


xsw_aux
+ outp outn vdda vss cm_aux ga1_aux gb1_aux ga2_aux gb2_aux gao_aux gbo_aux swp_aux nswp_aux 
+ inscram_sw
* No parameters


xbias_1
+ vbn vbn iref vss 
+ inscram_usrc
* No parameters


xbias_2
+ vbn vbn iref vss 
+ inscram_usrc
* No parameters


xbias_3
+ vbn vbn iref vss 
+ inscram_usrc
* No parameters


xbias_4
+ vbn vbn iref vss 
+ inscram_usrc
* No parameters


xrb
+ iref vbn vss 
+ sky130_fd_pr__res_xhigh_po_0p35
+ l='6.045' mult='1' m='1' 

xd1
+ vss 
+ inscram_udummy
* No parameters


xd2
+ vss 
+ inscram_udummy
* No parameters


xd3
+ vss 
+ inscram_udummy
* No parameters


xd4
+ vss 
+ inscram_udummy
* No parameters


xd5
+ vss 
+ inscram_udummy
* No parameters


xd6
+ vss 
+ inscram_udummy
* No parameters


xd7
+ vss 
+ inscram_udummy
* No parameters


xd8
+ vss 
+ inscram_udummy
* No parameters


xd9
+ vss 
+ inscram_udummy
* No parameters


xd10
+ vss 
+ inscram_udummy
* No parameters


xd11
+ vss 
+ inscram_udummy
* No parameters


xd12
+ vss 
+ inscram_udummy
* No parameters


xd13
+ vss 
+ inscram_udummy
* No parameters


xd14
+ vss 
+ inscram_udummy
* No parameters


xd15
+ vss 
+ inscram_udummy
* No parameters


xd16
+ vss 
+ inscram_udummy
* No parameters


xd17
+ vss 
+ inscram_udummy
* No parameters


xd18
+ vss 
+ inscram_udummy
* No parameters


xd19
+ vss 
+ inscram_udummy
* No parameters


xd20
+ vss 
+ inscram_udummy
* No parameters


xd21
+ vss 
+ inscram_udummy
* No parameters


xd22
+ vss 
+ inscram_udummy
* No parameters


xd23
+ vss 
+ inscram_udummy
* No parameters


xd24
+ vss 
+ inscram_udummy
* No parameters


xd25
+ vss 
+ inscram_udummy
* No parameters


xd26
+ vss 
+ inscram_udummy
* No parameters


xd27
+ vss 
+ inscram_udummy
* No parameters


xd28
+ vss 
+ inscram_udummy
* No parameters


xd29
+ vss 
+ inscram_udummy
* No parameters


xd30
+ vss 
+ inscram_udummy
* No parameters


xd31
+ vss 
+ inscram_udummy
* No parameters


xd32
+ vss 
+ inscram_udummy
* No parameters


xd33
+ vss 
+ inscram_udummy
* No parameters


xd34
+ vss 
+ inscram_udummy
* No parameters


xd35
+ vss 
+ inscram_udummy
* No parameters


xd36
+ vss 
+ inscram_udummy
* No parameters


xd37
+ vss 
+ inscram_udummy
* No parameters


xd38
+ vss 
+ inscram_udummy
* No parameters


xd39
+ vss 
+ inscram_udummy
* No parameters


xd40
+ vss 
+ inscram_udummy
* No parameters


xd41
+ vss 
+ inscram_udummy
* No parameters


xd42
+ vss 
+ inscram_udummy
* No parameters


xd43
+ vss 
+ inscram_udummy
* No parameters


xd44
+ vss 
+ inscram_udummy
* No parameters


xd45
+ vss 
+ inscram_udummy
* No parameters


xd46
+ vss 
+ inscram_udummy
* No parameters


xd47
+ vss 
+ inscram_udummy
* No parameters


xd48
+ vss 
+ inscram_udummy
* No parameters


xd49
+ vss 
+ inscram_udummy
* No parameters


xd50
+ vss 
+ inscram_udummy
* No parameters


xrlp
+ vdda outp vss 
+ sky130_fd_pr__res_high_po_1p41
+ l='34.12' mult='1' m='1' 

xrln
+ vdda outn vss 
+ sky130_fd_pr__res_high_po_1p41
+ l='34.12' mult='1' m='1' 

.ENDS

.SUBCKT inscram_dac
+ outp outn vdda vss vref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ga1_b0 gb1_b0 ga2_b0 gb2_b0 gao_b0 gbo_b0 swp_b0 nswp_b0 ga1_b1 gb1_b1 ga2_b1 gb2_b1 gao_b1 gbo_b1 swp_b1 nswp_b1 ga1_u1 gb1_u1 ga2_u1 gb2_u1 gao_u1 gbo_u1 swp_u1 nswp_u1 ga1_u2 gb1_u2 ga2_u2 gb2_u2 gao_u2 gbo_u2 swp_u2 nswp_u2 ga1_u3 gb1_u3 ga2_u3 gb2_u3 gao_u3 gbo_u3 swp_u3 nswp_u3 ga1_u4 gb1_u4 ga2_u4 gb2_u4 gao_u4 gbo_u4 swp_u4 nswp_u4 ga1_u5 gb1_u5 ga2_u5 gb2_u5 gao_u5 gbo_u5 swp_u5 nswp_u5 ga1_u6 gb1_u6 ga2_u6 gb2_u6 gao_u6 gbo_u6 swp_u6 nswp_u6 ga1_u7 gb1_u7 ga2_u7 gb2_u7 gao_u7 gbo_u7 swp_u7 nswp_u7 ga1_u8 gb1_u8 ga2_u8 gb2_u8 gao_u8 gbo_u8 swp_u8 nswp_u8 ga1_u9 gb1_u9 ga2_u9 gb2_u9 gao_u9 gbo_u9 swp_u9 nswp_u9 ga1_u10 gb1_u10 ga2_u10 gb2_u10 gao_u10 gbo_u10 swp_u10 nswp_u10 ga1_u11 gb1_u11 ga2_u11 gb2_u11 gao_u11 gbo_u11 swp_u11 nswp_u11 ga1_u12 gb1_u12 ga2_u12 gb2_u12 gao_u12 gbo_u12 swp_u12 nswp_u12 ga1_u13 gb1_u13 ga2_u13 gb2_u13 gao_u13 gbo_u13 swp_u13 nswp_u13 ga1_u14 gb1_u14 ga2_u14 gb2_u14 gao_u14 gbo_u14 swp_u14 nswp_u14 ga1_u15 gb1_u15 ga2_u15 gb2_u15 gao_u15 gbo_u15 swp_u15 nswp_u15 ga1_aux gb1_aux ga2_aux gb2_aux gao_aux gbo_aux swp_aux nswp_aux 
* No parameters

xloop
+ vdda vss vref iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 
+ inscram_refloop
* No parameters


xarray
+ outp outn vdda vss iref ga1_b0 gb1_b0 ga2_b0 gb2_b0 gao_b0 gbo_b0 swp_b0 nswp_b0 ga1_b1 gb1_b1 ga2_b1 gb2_b1 gao_b1 gbo_b1 swp_b1 nswp_b1 ga1_u1 gb1_u1 ga2_u1 gb2_u1 gao_u1 gbo_u1 swp_u1 nswp_u1 ga1_u2 gb1_u2 ga2_u2 gb2_u2 gao_u2 gbo_u2 swp_u2 nswp_u2 ga1_u3 gb1_u3 ga2_u3 gb2_u3 gao_u3 gbo_u3 swp_u3 nswp_u3 ga1_u4 gb1_u4 ga2_u4 gb2_u4 gao_u4 gbo_u4 swp_u4 nswp_u4 ga1_u5 gb1_u5 ga2_u5 gb2_u5 gao_u5 gbo_u5 swp_u5 nswp_u5 ga1_u6 gb1_u6 ga2_u6 gb2_u6 gao_u6 gbo_u6 swp_u6 nswp_u6 ga1_u7 gb1_u7 ga2_u7 gb2_u7 gao_u7 gbo_u7 swp_u7 nswp_u7 ga1_u8 gb1_u8 ga2_u8 gb2_u8 gao_u8 gbo_u8 swp_u8 nswp_u8 ga1_u9 gb1_u9 ga2_u9 gb2_u9 gao_u9 gbo_u9 swp_u9 nswp_u9 ga1_u10 gb1_u10 ga2_u10 gb2_u10 gao_u10 gbo_u10 swp_u10 nswp_u10 ga1_u11 gb1_u11 ga2_u11 gb2_u11 gao_u11 gbo_u11 swp_u11 nswp_u11 ga1_u12 gb1_u12 ga2_u12 gb2_u12 gao_u12 gbo_u12 swp_u12 nswp_u12 ga1_u13 gb1_u13 ga2_u13 gb2_u13 gao_u13 gbo_u13 swp_u13 nswp_u13 ga1_u14 gb1_u14 ga2_u14 gb2_u14 gao_u14 gbo_u14 swp_u14 nswp_u14 ga1_u15 gb1_u15 ga2_u15 gb2_u15 gao_u15 gbo_u15 swp_u15 nswp_u15 ga1_aux gb1_aux ga2_aux gb2_aux gao_aux gbo_aux swp_aux nswp_aux 
+ inscram_array
* No parameters


.ENDS

