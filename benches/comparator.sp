SALFA comparator: input-referred offset from one DC sweep
* ------------------------------------------------------------------------------
* comparator.sp  comparator offset from one DC sweep
* ------------------------------------------------------------------------------
* The DUT is driven as in the array: each input through 30 ohm (fine-tap
* impedance) at the fine-tap common mode VCC-1.12 V; the clock is static low
* (CKP at L2 low, CKN at L2 high) from emitter followers, so the master is
* transparent; the input difference is swept and offset_mv is the difference
* where the master output MP-MN crosses zero (linear interpolation, 0.05 mV steps).
* Bias lines as from cells/bias.spice: VBN from a 100 uA unit diode, VCAS = VCC-0.35 V
* through 20 ohm (buffered line). Outputs loaded by three encoder gate inputs
* and a 20 fF wire a side.
VCC vcc 0 {vdd}
* logic supply is not used by the comparator; a 10 kohm load keeps the source defined
VDL vdl 0 {vdd_logic}
RDL vdl 0 10k

* ---- bias lines --------------------------------------------------------------
IBN vcc vbn 100u
XMBN vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
VCS vcc vcas_s 0.35
RCS vcas_s vcas 20

* ---- clock: L1 levels through 50 ohm into emitter followers -> L2 ------------
VCKP ckp_s vcc -0.3
VCKN ckn_s vcc 0
RCKP ckp_s ckp_b 50
RCKN ckn_s ckn_b 50
XQFP vcc ckp_b ckp 0 npn13G2 Nx=2
XQFN vcc ckn_b ckn 0 npn13G2 Nx=2
IFP ckp 0 1m
IFN ckn 0 1m
XWCP ckp 0 cparasitic c=20f
XWCN ckn 0 cparasitic c=20f

* ---- inputs: fine-tap common mode VCC-1.12 V, +-vd/2, 30 ohm a side ----------
VCM vcc cm 1.12
VD vd 0 0 ac 1
EIP inp_s cm vd 0 0.5
EIN inn_s cm vd 0 -0.5
RIP inp_s inp 30
RIN inn_s inn 30

* ---- DUT ---------------------------------------------------------------------
XDUT vcc 0 inp inn ckp ckn qp qn vbn vcas comparator

* ---- output load: three encoder gate inputs a side (npn bases of single-level ---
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
.nodeset v(ckp)={vdd-1.2} v(ckn)={vdd-0.9} v(vbn)=0.6 v(xdut.tail)={vdd-1.12-0.8}
.nodeset v(xdut.ca)={vdd-1.2} v(xdut.cb)={vdd-1.2} v(xdut.pp)={vdd-0.26} v(xdut.pn)={vdd-0.26}
.control
* offset: master output zero crossing; a failed measure prints no figure
dc vd -20m 20m 0.05m
let vm = v(xdut.mp) - v(xdut.mn)
let vpre = v(xdut.pp) - v(xdut.pn)
meas dc vx when vm=0
if length(vx) > 0
  let offset_mv = vx*1000
  echo offset_mv = $&offset_mv
end
meas dc vmmax max vm
echo master_swing_v = $&vmmax
meas dc vpa find vpre at=-2m
meas dc vpb find vpre at=2m
let preamp_gain = (vpb - vpa)/4m
echo preamp_gain = $&preamp_gain
* preamp small-signal bandwidth at zero input, as tau = 1/(2 pi f3dB):
* preamp_tau_ps from the DUT pins (INP-INN) to PP-PN, the preamp's own;
* preamp_tau_src_ps from the tap source (30 ohm a side included)
ac dec 40 1e8 1e12
let hs = mag(v(xdut.pp) - v(xdut.pn))
let hp = mag((v(xdut.pp) - v(xdut.pn))/(v(inp) - v(inn)))
let h0 = hp[0]
let h3 = h0/sqrt(2)
let hs3 = hs[0]/sqrt(2)
meas ac f3 when hp=h3 fall=1
meas ac f3s when hs=hs3 fall=1
let preamp_tau_ps = 1e12/(2*pi*f3)
let preamp_tau_src_ps = 1e12/(2*pi*f3s)
echo preamp_dc_gain = $&h0
echo preamp_tau_ps = $&preamp_tau_ps
echo preamp_tau_src_ps = $&preamp_tau_src_ps
.endc
.end
