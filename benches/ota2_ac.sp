* ota2_ac: stage-2 OTA in its integrator, loop gains around the clock-settled operating point

.param cwire=50f
vsup vdd 0 {vdd}

* bias, one generator each for the OTA under test and its input replica
xbias ib1 ib2 vicm vdd 0 bias
xbiasr rb1 rb2 rvicm vdd 0 bias

* vcm, the ladder midpoint between the 0.8 V and 0.4 V references, through a ladder-like impedance
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 5k
xccm vcm 0 cap_cmim w=36e-6 l=36e-6 m=1

* clocks through 50 ohm, 0.2 ns edges, reset for the first 3 clocks
* p1 starts high so that no CMFB plate floats in the initial operating point
vp1 p1s 0 dc {vdd} pulse({vdd} 0 51n 0.2n 0.2n 50.8n 100n)
vp1b p1bs 0 dc 0 pulse(0 {vdd} 51n 0.2n 0.2n 50.8n 100n)
vp2 p2s 0 dc 0 pulse(0 {vdd} 53n 0.2n 0.2n 47.3n 100n)
vp2b p2bs 0 dc {vdd} pulse({vdd} 0 53n 0.2n 0.2n 47.3n 100n)
vrst rsts 0 dc {vdd} pwl(0 {vdd} 300n {vdd} 300.2n 0)
vrstb rstbs 0 dc 0 pwl(0 0 300n 0 300.2n {vdd})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rrst rsts rst 50
rrstb rstbs rstb 50

* zero input: bottom plates held at the midpoint through 100 ohm
vbot bots 0 0.6
rbotp bots botp 100
rbotn bots botn 100

* sampling units, 8 x 187.5 fF per side, top plates to vicm in p1 and to the summing node in p2
xcsp botp tsp cap_cmim w=20e-6 l=50e-6 m=1
xcsn botn tsn cap_cmim w=20e-6 l=50e-6 m=1
xs1p tsp p1 vicm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs1n tsn p1 vicm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs2p tsp p2 sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs2n tsn p2 sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* integrating capacitors and differential reset shorts
xcip outp sn cap_cmim w=18.3e-6 l=18.3e-6 m=1
xcin outn sp cap_cmim w=18.3e-6 l=18.3e-6 m=1
xrsto outp rst outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrsti sp rst sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* eight comparator inputs per side, about 10 fF each
xclp outp 0 cap_cmim w=7.3e-6 l=7.3e-6 m=1
xcln outn 0 cap_cmim w=7.3e-6 l=7.3e-6 m=1
xwp outp 0 cparasitic C={cwire}
xwn outn 0 cparasitic C={cwire}

* OTA under test
xdut gp gn outp outn cms cmc vcm p1 p1b p2 p2b rst rstb ib2 vdd 0 ota2
xrep rgp rgn rop ron rcs rcm vcm p1 p1b p2 p2b rst rstb rb2 vdd 0 ota2
.include benches/ota_harness.inc

.control
set num_threads=1
option method=gear
save v(outp) v(outn) v(sp) v(sn) v(gp) v(gn) v(cms) v(cmc) v(vcm) v(vdd) i(vsup)
save @n.xdut.xm11.nsg13_lv_pmos[ids] @n.xdut.xm14.nsg13_lv_nmos[ids] @n.xdut.xm15.nsg13_lv_nmos[ids]

* clocked transient settles the switched-capacitor CMFB
tran 0.1n 2.5u 0 0.5n
let outcm = 0.5*(v(outp) + v(outn))
meas tran ocm_avg avg outcm from=2.4u to=2.5u
meas tran vcm_avg avg v(vcm) from=2.4u to=2.5u
meas tran ocm_early avg outcm from=1.9u to=2.0u
meas tran idd avg i(vsup) from=2.4u to=2.5u
meas tran vddv find v(vdd) at=2.5u
let cm_err_mv = (ocm_avg - vcm_avg)*1000
let cm_drift_mv = (ocm_avg - ocm_early)*1000
let idd_ma = -idd*1000
echo "cm_err_mv = $&cm_err_mv"
echo "cm_drift_mv = $&cm_drift_mv"
echo "idd_bench_ma = $&idd_ma"

* each CMFB sink against the tail, at the end of p1 and of p2
let sink_tail_ratio = 1e9
foreach instant 2.448u 2.495u
  let itail = 1
  let isinkp = 0
  let isinkn = 0
  meas tran itail find @n.xdut.xm11.nsg13_lv_pmos[ids] at=$instant
  meas tran isinkp find @n.xdut.xm14.nsg13_lv_nmos[ids] at=$instant
  meas tran isinkn find @n.xdut.xm15.nsg13_lv_nmos[ids] at=$instant
  let sink_tail_ratio = min(sink_tail_ratio, min(isinkp, isinkn) / abs(itail))
end
echo "sink_tail_ratio = $&sink_tail_ratio"

* settled values at the end of p2 and of p1
meas tran op2 find v(outp) at=2.495u
meas tran on2 find v(outn) at=2.495u
meas tran sp2 find v(sp) at=2.495u
meas tran sn2 find v(sn) at=2.495u
meas tran cm2 find v(cmc) at=2.495u
meas tran op1 find v(outp) at=2.448u
meas tran on1 find v(outn) at=2.448u
meas tran sp1 find v(sp) at=2.448u
meas tran sn1 find v(sn) at=2.448u
meas tran cm1 find v(cmc) at=2.448u

* cut the loops from here on
foreach ind sp sn gp gn cm rop ron rcm rcs
  alter rcf_d$ind = 1e12
end
alter rcf_lsp = 1
alter rcf_lsn = 1

* A 1e12 ohm shunt on every node lets the operating point of the cut loops converge. Without it
* the p2 common-mode cut at ss_cold failed gmin and source stepping.
option rshunt=1e12

* Each clock waveform is flattened to its static level as well as its dc value. Should an operating
* point still fall back to a transient op, that op starts from the waveforms at time zero and the
* servos do not act in it, so op_err_mv shows the run.
let vlo = 0
let vhi = vddv
alter vrst dc=0
alter vrstb dc=$&vddv
alter @vrst[pwl] = [ 0 $&vlo 1 $&vlo ]
alter @vrstb[pwl] = [ 0 $&vhi 1 $&vhi ]
let op_err_mv = 0

foreach phase 2 1 3
  if $phase = 1
    let lp1 = vhi
    let lp2 = vlo
  else
    let lp1 = vlo
    let lp2 = vhi
  end
  let lp1b = vddv - lp1
  let lp2b = vddv - lp2
  alter vp1 dc=$&lp1
  alter vp1b dc=$&lp1b
  alter vp2 dc=$&lp2
  alter vp2b dc=$&lp2b
  alter @vp1[pulse] = [ $&lp1 $&lp1 0 0.2n 0.2n 50.8n 100n ]
  alter @vp1b[pulse] = [ $&lp1b $&lp1b 0 0.2n 0.2n 50.8n 100n ]
  alter @vp2[pulse] = [ $&lp2 $&lp2 0 0.2n 0.2n 47.3n 100n ]
  alter @vp2b[pulse] = [ $&lp2b $&lp2b 0 0.2n 0.2n 47.3n 100n ]
  if $phase = 1
    let so = op1
    let sm = on1
    let ss = sp1
    let sz = sn1
    let sc = cm1
  else
    let so = op2
    let sm = on2
    let ss = sp2
    let sz = sn2
    let sc = cm2
  end

  * phase 3 is the swing point: the p2 state with the outputs held 0.15 V either side of their settled common mode
  if $phase = 3
    let socm = 0.5*(so + sm)
    let so = socm + 0.15
    let sm = socm - 0.15
  end
  let socm = 0.5*(so + sm)
  let sod = so - sm
  set socm = "$&socm"
  set sod = "$&sod"
  alter vset_op dc=$&so
  alter vset_on dc=$&sm
  alter vset_sp dc=$&ss
  alter vset_sn dc=$&sz
  alter vset_cm dc=$&sc
  alter vset_ocm dc=$&socm
  alter vset_od dc=$&sod

  * differential loop, cut at the OTA gates
  alter rcf_gp = 1e12
  alter rcf_gn = 1e12
  alter rcf_tp = 1
  alter rcf_tn = 1
  alter rcf_rp = 1
  alter rcf_rn = 1
  alter rcf_cc = 1
  alter rcf_cr = 1e12
  alter rcf_tc = 1
  alter vtp acmag=0.5
  alter vtn acmag=0.5
  alter vtn acphase=180
  alter vtcm acmag=0

  * the servoed outputs (common-mode plus differential error) show that the operating point is the intended one
  op
  let operr = 1000*(abs(0.5*(v(outp) + v(outn)) - $socm) + abs(v(outp) - v(outn) - $sod))
  set operr = "$&operr"
  setplot tran1
  let op_err_mv = 0.5*(op_err_mv + $operr + abs(op_err_mv - $operr))

  if $phase = 3
    ac dec 10 1 1k
    let adm = db((v(outp) - v(outn))/(v(gp) - v(gn)))
    meas ac asw find adm at=10
    set gsw = "$&asw"
    setplot tran1
  else
    ac dec 40 10 10g
    let lg = (v(sn) - v(sp))/(v(gp) - v(gn))
    let lgdb = db(lg)
    let lgph = 180/pi*cph(lg)
    let adm = db((v(outp) - v(outn))/(v(gp) - v(gn)))
    meas ac fu when lgdb=0 fall=1
    meas ac phu find lgph when lgdb=0 fall=1
    meas ac a10 find adm at=10
    let pm = 180 + phu
    let fu_mhz = fu/1e6
    if $phase = 2
      set pm2 = "$&pm"
      set gain = "$&a10"
      echo "fu_p2_mhz = $&fu_mhz"
    else
      set pm1 = "$&pm"
      echo "fu_p1_mhz = $&fu_mhz"
    end
    setplot tran1

    * common-mode loop, cut at cmctl
    alter rcf_gp = 1
    alter rcf_gn = 1
    alter rcf_tp = 1e12
    alter rcf_tn = 1e12
    alter rcf_rp = 1e12
    alter rcf_rn = 1e12
    alter rcf_cc = 1e12
    alter rcf_cr = 1
    alter rcf_tc = 1
    alter vtp acmag=0
    alter vtn acmag=0
    alter vtcm acmag=1
    op
    let operr = 1000*(abs(0.5*(v(outp) + v(outn)) - $socm) + abs(v(outp) - v(outn) - $sod))
    set operr = "$&operr"
    setplot tran1
    let op_err_mv = 0.5*(op_err_mv + $operr + abs(op_err_mv - $operr))
    ac dec 40 10 10g
    let lgc = -v(cms)/v(cmc)
    let lgcdb = db(lgc)
    let lgcph = 180/pi*cph(lgc)
    meas ac fuc when lgcdb=0 fall=1
    meas ac phuc find lgcph when lgcdb=0 fall=1
    let pmc = 180 + phuc
    let fuc_mhz = fuc/1e6
    if $phase = 2
      set cmpm2 = "$&pmc"
      echo "fu_cm_p2_mhz = $&fuc_mhz"
    else
      set cmpm1 = "$&pmc"
      echo "fu_cm_p1_mhz = $&fuc_mhz"
    end
    setplot tran1
  end
end

let gain_db = $gain
let gain_swing_db = $gsw
let pm_p2_deg = $pm2
let pm_p1_deg = $pm1
let cmfb_p2 = $cmpm2
let cmfb_p1 = $cmpm1
let pm_deg = min(pm_p1_deg, pm_p2_deg)
let cmfb_pm_deg = min(cmfb_p1, cmfb_p2)
echo "op_err_mv = $&op_err_mv"
echo "gain_db = $&gain_db"
echo "gain_swing_db = $&gain_swing_db"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_deg = $&pm_deg"
echo "cmfb_p2_deg = $&cmfb_p2"
echo "cmfb_p1_deg = $&cmfb_p1"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
