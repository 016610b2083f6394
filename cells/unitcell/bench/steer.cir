* inscram unit cell bench: steering
* Figure: cell.steer_leak.
* Template: cells.unitcell.bench fills every field in double braces and runs the deck in its own run folder.
* For each output level (both outputs held at 0.6 V, then at 1.2 V by ideal sources), each swap state
* (sw0: swp low, nswp high; sw1: swp high, nswp low), each phase (a, b) and each target (1, 2, o), one
* operating point with only that one switch gate high. The currents into outp, outn and vdda are written;
* cells.unitcell.bench decides which of them should carry the cell current.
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
Voutp outp 0 0.6
Voutn outn 0 0.6
Vga1 ga1 0 0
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
echo "BEGIN inscram-bench steer" > meas.txt
foreach vo 6 12
  let vout = $vo/10
  alter voutp dc=$&vout
  alter voutn dc=$&vout
  foreach sw 0 1
    let vswap = {{VSWAP_HIGH}}*$sw
    let vnswap = {{VSWAP_HIGH}}*(1-$sw)
    alter vswp dc=$&vswap
    alter vnswp dc=$&vnswap
    foreach p a b
      foreach t 1 2 o
        alter vga1 dc=0
        alter vgb1 dc=0
        alter vga2 dc=0
        alter vgb2 dc=0
        alter vgao dc=0
        alter vgbo dc=0
        alter vg{$p}{$t} dc={{VSW_HIGH}}
        op
        let st_{$p}{$t}_sw{$sw}_vo{$vo}_outp = -i(voutp)
        let st_{$p}{$t}_sw{$sw}_vo{$vo}_outn = -i(voutn)
        let st_{$p}{$t}_sw{$sw}_vo{$vo}_vdda = -i(vdda)
        print st_{$p}{$t}_sw{$sw}_vo{$vo}_outp st_{$p}{$t}_sw{$sw}_vo{$vo}_outn st_{$p}{$t}_sw{$sw}_vo{$vo}_vdda >> meas.txt
      end
    end
  end
end
echo "END inscram-bench steer" >> meas.txt
quit
.endc
.end
