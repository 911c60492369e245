* dulrms budget: Rout against Rs + Rin
.include ../../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCM vcm 0 {vdd/2}

* RIN AT THE COMMON MODE
VIN in 0 {vdd/2 + 0.01}
VX x 0 {vdd/2}
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor

* ROUT AT THE OUTPUT LEVEL
* IAVO is held at VDD to turn the root mirror off
VOUT out 0 0.1
XROOT vdd 0 vdd out pcas rootmirror

.control
set num_threads=1
let vrms = vector(3)
let vrms[0] = 0.03
let vrms[1] = 0.1
let vrms[2] = 0.3
let n = 0
foreach level 30m 100m 300m
  alter vout dc = vrms[n]
  op
  let r_in = 0.01 / (-i(vin))
  let r_out = vrms[n] / (-i(vout))
  let out_resistor = r_out / (1e3 + r_in) - 1

  * Rout has a 22nd unit that offsets the conveyor's loss, so the ratio error proper is
  * taken against 22/21 and the whole line holds both.
  let ratio_error = (21 / 22) * r_out / (1e3 + r_in) - 1
  let rin_kohm = r_in / 1e3
  let rout_kohm = r_out / 1e3
  let p_resistor = 100 * out_resistor
  let p_ratio = 100 * ratio_error
  echo "rin_kohm_$level = $&rin_kohm"
  echo "rout_kohm_$level = $&rout_kohm"
  echo "ratio_error_pct_$level = $&p_ratio"
  echo "out_resistor_pct_$level = $&p_resistor"
  let n = n + 1
end
.endc
.end
