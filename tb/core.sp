* dulrms core: DC term left in SUM with no input
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.param iav=0.794u vsum=1.0
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k
RS cms in 1k

* CONVEYOR AND CORE
* ISET stands for the averager's feedback output at the level's Iav (Vrms / 126 kOhm), and
* VSUM holds SUM at the averager's gate voltage and takes what the cancellation leaves.
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor
XCORE vdd 0 x drv iavf sum ncas pcas core
ISET iavf 0 {iav}
VSUM sum 0 {vsum}

.control
set wr_singlescale
set wr_vecnames
foreach level 0.238u 0.794u 2.381u
  alterparam iav=$level
  reset
  op
  let term = 100 * i(vsum) / (9 * $level)
  echo dc_term_pct = $&term
end
.endc
.end
