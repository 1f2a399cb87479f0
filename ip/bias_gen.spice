* bias generator

.subckt bias_gen iref en vbn vcm vbnc vbpc vrp2 vrp1 vrm1 vrm2 iref_dac bias_ok vdd vdd_dig vss

* enable inverter
XENP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
XENN enb en vss vss sg13_hv_nmos w=0.5u l=0.5u

* reference input
* When disabled the reference current is dumped to vss, which also grounds every
* nmos mirror, so iref keeps a path at any supply level.
XMN0 iref iref vss vss sg13_hv_nmos w=4u l=2u      ; master, 20 uA, long L for mirror accuracy
XOFFN iref enb vss vss sg13_hv_nmos w=2u l=0.5u

* nmos mirror legs
XMN1 iref_dac iref vss vss sg13_hv_nmos w=4u l=2u    ; 20 uA into the DAC reference
XMN2 pg iref vss vss sg13_hv_nmos w=4u l=2u          ; 20 uA, pmos master
XMN4 tb iref vss vss sg13_hv_nmos w=12u l=2u ng=3    ; 60 uA, vcm buffer tail
XMN5 strb iref vss vss sg13_hv_nmos w=10u l=2u ng=2  ; 50 uA, V_R string bottom

* pmos master and legs
XMP0 pg pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XOFFP pg en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMP1 srep pg vdd vdd sg13_hv_pmos w=16u l=2u ng=4  ; 40 uA, fixed share of the tail replica drop
XMP2 vbnc pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2   ; 20 uA through the cascode shift
XMP3 strt pg vdd vdd sg13_hv_pmos w=20u l=2u ng=5  ; 50 uA, V_R string top

* input stack replica
* The replica pair device runs at the pair's current density, I1/10 from vbn,
* on a source node that copies the tail's drain, so vcm follows Vgs over code and corner.
XMTC rg vbn vss vss sg13_hv_nmos w=3.2u l=1u       ; I1/10
XMRD rg rg vdd vdd sg13_hv_pmos w=2u l=1u
XMRS vrep rg vdd vdd sg13_hv_pmos w=2u l=1u
XMREP vrep vrep srep vss sg13_hv_nmos w=0.5u l=1u  ; pair W/L over 10, same L so that Vth tracks
XRT srep vss vss rppd w=0.5u l=11.5u               ; 6 kOhm, 0.3 V here puts the tail drain near 0.45 V at tt

* vcm buffer, unity-gain five-transistor OTA
XBA ba vrep tb vss sg13_hv_nmos w=4u l=1u
XBB vcm vcm tb vss sg13_hv_nmos w=4u l=1u
XBL1 ba ba vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XBL2 vcm ba vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XBOFF ba en vdd vdd sg13_hv_pmos w=1u l=0.5u

* nmos cascode bias, vcm plus 0.4 V
XRX vbnc vcm vss rppd w=0.5u l=38u                 ; 20 kOhm at 20 uA

* pmos cascode bias, wide swing
* The diode runs at six times the cascode's current density, I1/8 from vbn,
* so the load below the cascode keeps about 1.3 Vdsat over the whole code range.
XMN3 vbpc vbn vss vss sg13_hv_nmos w=4u l=1u         ; I1/8, one tail finger
XMPCR vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=0.5u   ; cascode W/L over 8, then over 6

* V_R string, 50 mV a segment, centred on vcm
XS1 strt vrp2 vss rppd w=1u l=3.7u                 ; 1 kOhm each
XS2 vrp2 vrp1 vss rppd w=1u l=3.7u
XS3 vrp1 vcm vss rppd w=1u l=3.7u
XS4 vcm vrm1 vss rppd w=1u l=3.7u
XS5 vrm1 vrm2 vss rppd w=1u l=3.7u
XS6 vrm2 strb vss rppd w=1u l=3.7u

* supply detector, works with the bias off
XRD1 vdd dv vss rhigh w=0.5u l=150u                ; about 400 kOhm
XRD2 dv vss vss rhigh w=0.5u l=75u                 ; about 200 kOhm, trips near 2.4 V
XDN dn dv vss vss sg13_hv_nmos w=2u l=1u
XDP dn vss vdd vdd sg13_hv_pmos w=0.5u l=10u       ; weak load, about 1 uA
XLDP bias_ok dn vdd_dig vdd_dig sg13_hv_pmos w=1u l=0.5u   ; level-down inverter on vdd_dig
XLDN bias_ok dn vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends bias_gen
