* zinshm IF buffer block bench
.include ../cells/zinshm_ifbuf.spice

.param cas_v={0.37*vdd}

* supply the block
VCC vcc 0 dc {vdd}

* stand in for the RF pair with its 280 ohm loads, 10 fF shunts and 2 mA per side
XRLP vcc cp 0 rppd w=4u l=4.0u b=0 m=1
XRLN vcc cn 0 rppd w=4u l=4.0u b=0 m=1
XCLP cp vcc cap_cmim w=2.5u l=2.5u m=1
XCLN cn vcc cap_cmim w=2.5u l=2.5u m=1
ICP cp 0 dc 2m ac 0 sin(2m 0 2e9)
ICN cn 0 dc 2m ac 0 sin(2m 0 2e9)
IRP cp 0 dc 0 ac 0 sin(0 0 58e9)
IRN cn 0 dc 0 ac 0 sin(0 0 58e9)
VSP cp c_p dc 0
VSN cn c_n dc 0

* stand in for the bias block
* RCAS gives cas_g the source resistance of a bias line, so that the block's
* own decoupling holds the cascode gates at AC.
IREF vcc nbias dc 100u
XMREF nbias nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
VCAS cas_src 0 dc {cas_v}
RCAS cas_src cas_g 2k

XDUT vcc c_p c_n if_p if_n nbias cas_g 0 0 zinshm_ifbuf

* load each pin with 10 pF and 50 ohm, the port source in series
VOP if_p ip dc 0
CBP ip lp 10p
RLP lp pp 50
VPP pp 0 dc 0 ac 0
VON if_n in dc 0
CBN in ln 10p
RLN ln pn 50
VPN pn 0 dc 0 ac 0

.options method=gear reltol=1e-4 noinit

.control
* read the operating point
* The first Newton pass can make the HBT thermal limiter report a NaN. Gmin
* stepping then finds the same operating point as a run started near it.
echo "block_ifbuf: operating point"
op
let ic_p_ma = 1e3*@q.xdut.xqp.qnpn13g2[ic]
let ic_n_ma = 1e3*@q.xdut.xqn.qnpn13g2[ic]
let ic_input_ma = 1e3*@q.xdut.xq1p.qnpn13g2[ic]
let cp_dc_v = v(c_p)
let col_v = v(xdut.col)
let input_emitter_v = v(xdut.e1_p)
let output_base_v = v(xdut.b2_p)
let emitter_v = v(xdut.e_p)
let drain_v = v(xdut.d_p)
let sink_vds_v = v(xdut.s_p)
let input_drain_v = v(xdut.d1_p)
let input_sink_vds_v = v(xdut.s1_p)
print ic_p_ma ic_n_ma ic_input_ma cp_dc_v col_v input_emitter_v output_base_v emitter_v drain_v sink_vds_v input_drain_v input_sink_vds_v
set ic_p_ma = $&ic_p_ma
set ic_n_ma = $&ic_n_ma
set cp_dc = $&cp_dc_v
let cn_dc_v = v(c_n)
set cn_dc = $&cn_dc_v

* drive c_p and c_n in antiphase
echo "block_ifbuf: differential drive"
alter @icp[acmag] = 1
alter @icn[acmag] = 1
alter @icn[acphase] = 180
ac dec 200 1e9 200e9
let gain = db(v(lp)/v(c_p))
let zin = v(c_p)/i(vsp)
let cin = 1e15*imag(1/zin)/(2*pi*frequency)
let rin = real(zin)
let zdm = mag(v(c_p))
meas ac gain_db find gain at=2e9
meas ac gain_low min gain from=1e9 to=7e9
meas ac cin_ff find cin at=2e9
meas ac rin_dm min rin from=1e9 to=200e9
meas ac zdm_if find zdm at=2e9
set gain_db = $&gain_db
let droop = gain_db - gain_low
set droop_db = $&droop
set cin_ff = $&cin_ff
set rin_dm = $&rin_dm
let amp_if = 0.13/zdm_if
set amp_if = $&amp_if

* drive c_p and c_n in phase
echo "block_ifbuf: common-mode drive"
alter @icn[acphase] = 0
ac dec 200 1e9 200e9
let zin = v(c_p)/i(vsp)
let rin = real(zin)
let zcm = mag(v(c_p))
meas ac rin_cm min rin from=1e9 to=200e9
meas ac zcm_lo find zcm at=58e9
let rin_min_ohm = ($rin_dm + rin_cm - abs($rin_dm - rin_cm))/2
set rin_min_ohm = $&rin_min_ohm
let amp_lo = 0.1/zcm_lo
set amp_lo = $&amp_lo

* drive if_p from its load
echo "block_ifbuf: port at if_p"
alter @icp[acmag] = 0
alter @icn[acmag] = 0
alter @vpp[acmag] = 1
ac dec 200 1e9 200e9
let zpin = -v(if_p)/i(vop)
let gam = db((zpin-50)/(zpin+50))
meas ac s22_p max gam from=1e9 to=7e9
meas ac gam_p max gam from=1e9 to=200e9
set s22_p = $&s22_p
set gam_p = $&gam_p

* drive if_n from its load
echo "block_ifbuf: port at if_n"
alter @vpp[acmag] = 0
alter @vpn[acmag] = 1
ac dec 200 1e9 200e9
let zpin = -v(if_n)/i(von)
let gam = db((zpin-50)/(zpin+50))
meas ac s22_n max gam from=1e9 to=7e9
meas ac gam_n max gam from=1e9 to=200e9
let s22_max_db = ($s22_p + s22_n + abs($s22_p - s22_n))/2
let gamma_max_db = ($gam_p + gam_n + abs($gam_p - gam_n))/2
set s22_max_db = $&s22_max_db
set gamma_max_db = $&gamma_max_db

* swing c_p and c_n by 0.13 V of IF in antiphase and 0.1 V of 2fLO in phase
* The IF and 2fLO crests coincide at 0.125 ns and the troughs at 0.375 ns,
* so one IF period holds both extremes.
echo "block_ifbuf: transient with IF swing and 2fLO ripple"
alter @vpn[acmag] = 0
alter @icp[sin] = [ 2m $amp_if 2e9 ]
let amp_ifn = -$amp_if
alter @icn[sin] = [ 2m $&amp_ifn 2e9 ]
alter @irp[sin] = [ 0 $amp_lo 58e9 ]
alter @irn[sin] = [ 0 $amp_lo 58e9 ]
tran 0.25p 0.5n 0 0.25p
let cp_peak_v = vecmax(abs(v(c_p) - $cp_dc))
let cn_peak_v = vecmax(abs(v(c_n) - $cn_dc))
print cp_peak_v cn_peak_v

* take the extremes of every HBT VCE
let vce_max_v = 0
let vce_min_v = 10
foreach emitter e_p e_n e1_p e1_n
  let vce = v(xdut.col) - v(xdut.$emitter)
  let vce_max_v = max(vce_max_v, vecmax(vce))
  let vce_min_v = min(vce_min_v, vecmin(vce))
end
let vce_max_v = max(vce_max_v, vecmax(v(xdut.sink_gate)))
set vce_max_v = $&vce_max_v
set vce_min_v = $&vce_min_v

* take the largest gate, drain, source and gate-bulk voltage of every sg13_lv device
define vmos(d, g, s, b) max(max(abs(d - s), abs(g - s)), max(abs(g - d), abs(g - b)))
let mos_max_v = vecmax(vmos(v(nbias), v(nbias), 0, 0))
foreach side p n
  let mos_max_v = max(mos_max_v, vecmax(vmos(v(xdut.d_$side), v(cas_g), v(xdut.s_$side), 0)))
  let mos_max_v = max(mos_max_v, vecmax(vmos(v(xdut.s_$side), v(xdut.sink_gate), 0, 0)))
  let mos_max_v = max(mos_max_v, vecmax(vmos(v(xdut.d1_$side), v(cas_g), v(xdut.s1_$side), 0)))
  let mos_max_v = max(mos_max_v, vecmax(vmos(v(xdut.s1_$side), v(xdut.sink_gate), 0, 0)))
end
set mos_max_v = $&mos_max_v

* report every figure and fail if any is missing
echo "block_ifbuf: figures"
echo "ic_p_ma = $ic_p_ma"
echo "ic_n_ma = $ic_n_ma"
echo "s22_max_db = $s22_max_db"
echo "gain_db = $gain_db"
echo "droop_db = $droop_db"
echo "cin_ff = $cin_ff"
echo "gamma_max_db = $gamma_max_db"
echo "rin_min_ohm = $rin_min_ohm"
echo "vce_max_v = $vce_max_v"
echo "vce_min_v = $vce_min_v"
echo "mos_max_v = $mos_max_v"
let found = 0
foreach value $ic_p_ma $ic_n_ma $s22_max_db $gain_db $droop_db $cin_ff $gamma_max_db $rin_min_ohm $vce_max_v $vce_min_v $mos_max_v
  let found = found + 1
end
if found < 11
  echo "block_ifbuf: FAILED, a figure is missing"
  quit 1
end
echo "block_ifbuf: done"
.endc
.end
