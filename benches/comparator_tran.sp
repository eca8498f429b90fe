SALFA comparator_tran: clocked decision of a 0.08 LSB input at 2 GS/s, and Vce
* ------------------------------------------------------------------------------
* comparator_tran.sp  clocked decision of a small input, and Vce
* ------------------------------------------------------------------------------
* Cycles 0 and 1 carry +-50 mV and give the full output swing. Cycles 2 to 9
* carry +-1 mV (0.08 LSB), each the opposite sign of the one before, so the
* latch starts every small decision from the opposite full-scale state. A
* decision counts when QP-QN has the input's sign and at least half the full
* swing 240 ps after the latch edge, just before the slave latches.
* After 5 ns VCC ramps to 2.625 V and the input sweeps through +-0.8 V while
* clocked, for the largest Vce.
.param tck=500p
VCC vcc 0 pwl(0 {vdd} 5n {vdd} 5.5n 2.625)
VDL vdl 0 {vdd_logic}
RDL vdl 0 10k
* DUT supply through a 0 V ammeter
VID vcc vccd 0
*
* ---- bias lines (as cells/bias.spice gives them)
IBN vccd vbn_i 100u
VBNI vbn_i vbn 0
XMBN vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
VCS vcc vcas_s 0.35
RCS vcas_s vcas 20
*
* ---- clock: L1 pulses (VCC / VCC-0.3), 30 ps edges, 50 ohm, emitter followers
* CK rising at 250 ps + k*500 ps (latch edges), falling at k*500 ps.
VCKP ckp_s vcc pulse(-0.3 0 235p 30p 30p 220p {tck})
VCKN ckn_s vcc pulse(0 -0.3 235p 30p 30p 220p {tck})
RCKP ckp_s ckp_b 50
RCKN ckn_s ckn_b 50
XQFP vcc ckp_b ckp 0 npn13G2 Nx=2
XQFN vcc ckn_b ckn 0 npn13G2 Nx=2
IFP ckp 0 1m
IFN ckn 0 1m
XWCP ckp 0 cparasitic c=20f
XWCN ckn 0 cparasitic c=20f
*
* ---- inputs: CM VCC-1.12 V; the cycle pattern above plus the slow
* overrange sweep +-0.8 V (phase 2); differential split +-1/2 a side
VCM vcc cm 1.12
* +-50 mV in cycles 0 and 1, then +-1 mV; edges at k*500p+85p..115p
VSM vsm 0 pwl(0 50m 585p 50m 615p -50m 1085p -50m 1115p 1m 1585p 1m 1615p -1m
+ 2085p -1m 2115p 1m 2585p 1m 2615p -1m 3085p -1m 3115p 1m 3585p 1m 3615p -1m
+ 4085p -1m 4115p 1m 4585p 1m 4615p -1m 5085p -1m 5115p 1m)
VBG vbg 0 pwl(0 0 6n 0 8n -0.8 12n 0.8 14n -0.8)
EIP inp_s cm vol='0.5*(v(vsm)+v(vbg))'
EIN inn_s cm vol='-0.5*(v(vsm)+v(vbg))'
RIP inp_s inp 30
RIN inn_s inn 30
*
* ---- DUT
XDUT vccd 0 inp inn ckp ckn qp qn vbn vcas comparator
*
* ---- output load: three encoder gate inputs a side (npn bases of single-level
* ECL gates against a VCC-0.15 V reference, 0.3 mA tails) + 20 fF wire
VREFL vcc refl 0.15
XWQP qp 0 cparasitic c=20f
XWQN qn 0 cparasitic c=20f
XGP1 vgp1 qp gp1 0 npn13G2 Nx=1
XGR1 vgr1 refl gp1 0 npn13G2 Nx=1
IGP1 gp1 0 300u
XGP2 vgp1 qp gp2 0 npn13G2 Nx=1
XGR2 vgr1 refl gp2 0 npn13G2 Nx=1
IGP2 gp2 0 300u
XGP3 vgp1 qp gp3 0 npn13G2 Nx=1
XGR3 vgr1 refl gp3 0 npn13G2 Nx=1
IGP3 gp3 0 300u
XGN1 vgn1 qn gn1 0 npn13G2 Nx=1
XGS1 vgs1 refl gn1 0 npn13G2 Nx=1
IGN1 gn1 0 300u
XGN2 vgn1 qn gn2 0 npn13G2 Nx=1
XGS2 vgs1 refl gn2 0 npn13G2 Nx=1
IGN2 gn2 0 300u
XGN3 vgn1 qn gn3 0 npn13G2 Nx=1
XGS3 vgs1 refl gn3 0 npn13G2 Nx=1
IGN3 gn3 0 300u
RGP1 vcc vgp1 330
RGR1 vcc vgr1 330
RGN1 vcc vgn1 330
RGS1 vcc vgs1 330
*
.save v(vcc) v(inp) v(inn) v(ckp) v(ckn) v(qp) v(qn) i(vid) i(vbni)
.save v(xdut.tail) v(xdut.ca) v(xdut.cb) v(xdut.pp) v(xdut.pn)
.save v(xdut.mp) v(xdut.mn) v(xdut.mde) v(xdut.mle) v(xdut.mt)
.save v(xdut.sde) v(xdut.sle) v(xdut.st) v(vcas) v(vsm)
.control
tran 0.5p 14n
* full swing from the two large cycles
let qd = v(qp) - v(qn)
meas tran qs0 find qd at=490p
meas tran qs1 find qd at=990p
let qswing = abs(qs0)
if abs(qs1) lt qswing
  let qswing = abs(qs1)
end
echo q_swing_v = $&qswing

* small decisions, read 240 ps after each latch edge
let errs = 0
let qmin = 1
let k = 2
while k lt 10
  let tr = k*500e-12 + 490e-12
  let ti = k*500e-12 + 200e-12
  meas tran qv find qd at=$&tr
  meas tran iv find v(vsm) at=$&ti
  if qv*iv le 0
    let errs = errs + 1
  else
    if abs(qv) lt 0.5*qswing
      let errs = errs + 1
    end
  end
  if abs(qv) lt qmin
    let qmin = abs(qv)
  end
  let k = k + 1
end
echo decision_errors = $&errs
echo q_margin_v = $&qmin

* latch edge (CKP-CKN rising through 0 at 2.25 ns) to QP-QN crossing 0
let ckd = v(ckp) - v(ckn)
meas tran tck when ckd=0 rise=1 td=2.1n
meas tran tq when qd=0 cross=1 td=2.1n
let clk_to_q_ps = (tq - tck)*1e12
echo clk_to_q_ps = $&clk_to_q_ps
meas tran ivcc avg i(vid) from=500p to=4.5n
meas tran ibn avg i(vbni) from=500p to=4.5n
let supply_ma = (ivcc - ibn)*1000
echo supply_ma = $&supply_ma
* Vce of every DUT npn (terminal c minus terminal e)
let vce1 = v(xdut.ca) - v(xdut.tail)
let vce2 = v(xdut.cb) - v(xdut.tail)
let vce3 = v(xdut.pn) - v(xdut.ca)
let vce4 = v(xdut.pp) - v(xdut.cb)
let vce5 = v(xdut.mn) - v(xdut.mde)
let vce6 = v(xdut.mp) - v(xdut.mde)
let vce7 = v(xdut.mn) - v(xdut.mle)
let vce8 = v(xdut.mp) - v(xdut.mle)
let vce9 = v(xdut.mde) - v(xdut.mt)
let vce10 = v(xdut.mle) - v(xdut.mt)
let vce11 = v(qn) - v(xdut.sde)
let vce12 = v(qp) - v(xdut.sde)
let vce13 = v(qn) - v(xdut.sle)
let vce14 = v(qp) - v(xdut.sle)
let vce15 = v(xdut.sde) - v(xdut.st)
let vce16 = v(xdut.sle) - v(xdut.st)
let vmx = 0
foreach nm vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11 vce12 vce13 vce14 vce15 vce16
  let t = vecmax($nm)
  echo vmax_$nm = $&t
  if t gt vmx
    let vmx = t
  end
end
echo vce_max_v = $&vmx
* largest drain voltage of the lv nMOS tails (1.2 V devices)
let vdp = vecmax(v(xdut.tail))
let vdm = vecmax(v(xdut.mt))
let vds = vecmax(v(xdut.st))
let vdt = vdp
if vdm gt vdt
  let vdt = vdm
end
if vds gt vdt
  let vdt = vds
end
echo tail_vds_max_v = $&vdt
meas tran vcc_hi find v(vcc) at=13n
.endc
.end
