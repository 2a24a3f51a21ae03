* ---------------------------------------------------------------------------
* core.inc    supplies, bias, input, ladder and clock for benches
* ---------------------------------------------------------------------------
* The deck drives ip and in (each side of the input, through 50 ohm).

* supplies
Vcc    vcc 0 {vdd}
Vdd    vdd 0 {vdig}
Vss    vss 0 0

* power-down and calibration controls, each through 1 kohm
Vpd    pd_s   0 0
Rpd    pd_s   pd 1k
Vpdb   pdb_s  0 {vdd}
Rpdb   pdb_s  pdb 1k
Vpdl   pdl_s  0 0
Rpdl   pdl_s  pdl 1k
Vcal   cal_s  0 0
Rcal   cal_s  cal 1k
Vcalb  calb_s 0 {vdd}
Rcalb  calb_s calb 1k
Vcald  cald_s 0 0
Rcald  cald_s cald 1k

* bias, input and ladder
Xbias  pd pdb nbias vcc vss soar_bias
Rsp    ip vinp 50
Rsn    in vinn 50
Xl1    vinp vinn vcm l1p l1n vcc vss nbias soar_l1
Xlad   vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 vcc vss nbias soar_ladder

* latch clock from soar_clkbuf, held by a static CML source
* Each side sits at vcc or 0.4 V below it through 50 ohm, as in the clock
* bench. clkp is high, so the master tracks and the slave holds.
Vcksp  cksp vcc dc 0
Vcksn  cksn vcc dc -0.4
Rcksp  cksp ckp 50
Rcksn  cksn ckn 50
Xclk   ckp ckn clkp clkn okp okn vcc vss nbias soar_clkbuf
