* dulrms budget: start-up trickle at the Iav of each level
.include ../../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k
RS cms in 1k

* DETECTOR WITH THE LOOP OPEN AT THE AVERAGER
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor
XSQ vdd 0 x drv ibn ibp sum prest ncas pcas squarer
XMIR vdd 0 iavf ibn ibp sum prest ncas pcas mirrors
XAVG vdd 0 isq iavf iavo ncas averager
XROOT vdd 0 iavo out pcas rootmirror
XSTART vdd 0 iavf nbias iavf startup
IAV 0 isq 1u
ESUM sum 0 isq 0 1

.control
set num_threads=1
let vrms = vector(3)
let vrms[0] = 0.03
let vrms[1] = 0.1
let vrms[2] = 0.3
let n = 0
foreach level 30m 100m 300m
  let iav = vrms[n] / 126e3
  alter iav dc = iav
  op

  * Iav (Iav + It) = Iav0^2, with Iav0 the current at It = 0
  * The clamp XMK sinks from IAVF as the trickle does, so It counts both.
  let trickle = @n.xstart.xms1.nsg13_hv_nmos[ids]
  let clamp = @n.xstart.xmk.nsg13_hv_pmos[ids]
  let ratio = (trickle + abs(clamp)) / iav
  let out_startup = sqrt(1 + ratio^2 / 4) - ratio / 2 - 1
  let it_na = 1e9 * trickle
  let clamp_na = 1e9 * abs(clamp)
  let p_startup = 100 * out_startup
  echo "trickle_na_$level = $&it_na"
  echo "clamp_na_$level = $&clamp_na"
  echo "out_startup_pct_$level = $&p_startup"
  let n = n + 1
end
.endc
.end
