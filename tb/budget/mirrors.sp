* dulrms budget: mirror ratios at the Iav of each level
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
* The core's two blocks are placed as in ip/core.spice. IAV sets the averager current, and
* ESUM holds SUM at the averager gate as in the closed loop, so its current is the DC term.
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

  * DEVICE CURRENTS
  * Series units carry one current, so the top unit stands for each stack.
  let i_ma = @n.xavg.xma1.nsg13_hv_nmos[ids]
  let i_maf = @n.xavg.xmaf1.nsg13_hv_nmos[ids]
  let i_mao = @n.xavg.xmao1.nsg13_hv_nmos[ids]
  let i_mpd = @n.xmir.xmpd.nsg13_hv_pmos[ids]
  let i_mpn = @n.xmir.xmpn.nsg13_hv_pmos[ids]
  let i_mpt = @n.xmir.xmpt.nsg13_hv_pmos[ids]
  let i_mnd = @n.xmir.xmnd.nsg13_hv_nmos[ids]
  let i_mnp = @n.xmir.xmnp.nsg13_hv_nmos[ids]
  let i_mk1 = @n.xmir.xmk1a.nsg13_hv_nmos[ids]
  let i_mk2 = @n.xmir.xmk2a.nsg13_hv_nmos[ids]
  let i_mnr = @n.xsq.xmnr.nsg13_hv_nmos[ids]
  let i_mns2 = @n.xsq.xmns2a.nsg13_hv_nmos[ids]
  let i_mns3 = @n.xsq.xmns3a.nsg13_hv_nmos[ids]
  let i_mpr = @n.xsq.xmpr.nsg13_hv_pmos[ids]
  let i_mps2 = @n.xsq.xmps2a.nsg13_hv_pmos[ids]
  let i_mps3 = @n.xsq.xmps3a.nsg13_hv_pmos[ids]
  let i_mpm1 = @n.xsq.xmpm1a.nsg13_hv_pmos[ids]
  let i_mpm2 = @n.xsq.xmpm2a.nsg13_hv_pmos[ids]
  let i_mrd = @n.xroot.xmrd1.nsg13_hv_pmos[ids]
  let i_mro = @n.xroot.xmro1.nsg13_hv_pmos[ids]

  * RATIO ERRORS
  let e_maf = i_maf / i_ma - 1
  let e_mao = i_mao / i_ma - 1
  let e_mpn = i_mpn / (4.5 * i_mpd) - 1
  let e_mpt = i_mpt / i_mpd - 1
  let e_mnp = i_mnp / (4.5 * i_mnd) - 1
  let e_mk2 = i_mk2 / i_mk1 - 1
  let e_mns2 = i_mns2 / i_mns3 - 1
  let e_mps2 = i_mps2 / i_mps3 - 1
  let copy_n = i_mns3 / i_mnr - 1
  let copy_p = i_mps3 / i_mpr - 1
  let e_mpm2 = i_mpm2 / i_mpm1 - 1
  let e_mro = i_mro / (6 * i_mrd) - 1
  let e_dc = i(esum) / (i_mnr + i_mpr)

  * OUTPUT ERROR
  * Iav rises by 4.5 times the DC term over 2 Ib and falls by half the Ib error. The replicas,
  * the sum mirror and the cancellation set the DC term. The feedback mirrors set Ib alone,
  * because each replica and its rest replica copy the same reference diode, so the
  * replicas are read against their rest replicas and not against the diodes.
  let out_maf = -0.5 * e_maf
  let out_mao = e_mao
  let out_mpn = -0.25 * e_mpn
  let out_mpt = -0.25 * e_mpt
  let out_mnp = -0.25 * e_mnp
  let out_mns2 = 2.25 * e_mns2
  let out_mps2 = 2.25 * e_mps2
  let out_mpm2 = 2.25 * e_mpm2
  let out_mk2 = -2.25 * e_mk2
  let out_mro = e_mro
  let out_mirrors = 4.5 * e_dc - 0.25 * (e_mpn + e_mpt + e_mnp) - 0.5 * e_maf + e_mao + e_mro

  * PRINT
  let p_dc = 100 * e_dc
  let p_dc_out = 450 * e_dc
  let p_maf = 100 * out_maf
  let p_mao = 100 * out_mao
  let p_mpn = 100 * out_mpn
  let p_mpt = 100 * out_mpt
  let p_mnp = 100 * out_mnp
  let p_mns2 = 100 * out_mns2
  let p_mps2 = 100 * out_mps2
  let p_copy_n = 100 * copy_n
  let p_copy_p = 100 * copy_p
  let p_mpm2 = 100 * out_mpm2
  let p_mk2 = 100 * out_mk2
  let p_mro = 100 * out_mro
  let p_total = 100 * out_mirrors
  echo "dc_term_pct_$level = $&p_dc"
  echo "out_dc_term_pct_$level = $&p_dc_out"
  echo "out_xavg_xmaf_pct_$level = $&p_maf"
  echo "out_xavg_xmao_pct_$level = $&p_mao"
  echo "out_xmir_xmpn_pct_$level = $&p_mpn"
  echo "out_xmir_xmpt_pct_$level = $&p_mpt"
  echo "out_xmir_xmnp_pct_$level = $&p_mnp"
  echo "copy_xsq_xmns3_pct_$level = $&p_copy_n"
  echo "copy_xsq_xmps3_pct_$level = $&p_copy_p"
  echo "out_xsq_xmns2_xmns3_pct_$level = $&p_mns2"
  echo "out_xsq_xmps2_xmps3_pct_$level = $&p_mps2"
  echo "out_xsq_xmpm2_pct_$level = $&p_mpm2"
  echo "out_xmir_xmk2_pct_$level = $&p_mk2"
  echo "out_xroot_xmro_pct_$level = $&p_mro"
  echo "out_mirrors_pct_$level = $&p_total"
  let n = n + 1
end
.endc
.end
