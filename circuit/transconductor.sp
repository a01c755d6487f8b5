* transconductor

.subckt transconductor vdd vss vinp vinn vtail_fast vtail_low sel_fast rail_a rail_b

* fast slice input pair
XMfp da vinp sfp vss sg13_lv_nmos w=96u l=1u ng=8  ; near weak inversion, modulation holds at hot, sigma VT 0.4 mV
XMfn db vinn sfn vss sg13_lv_nmos w=96u l=1u ng=8
XRf sfp sfn vss rppd w=2u l=12u  ; 1.6 kOhm, +-80% current at 200 mV at every corner

* fast tails behind range switches
XMsfp sfp sel_fast kfp vss sg13_lv_nmos w=20u l=0.13u ng=2  ; 4 mV at 56 uA, the tail gate line is not switched
XMsfn sfn sel_fast kfn vss sg13_lv_nmos w=20u l=0.13u ng=2
XMtfp kfp vtail_fast vss vss sg13_lv_nmos w=72u l=4u ng=8  ; 52 uA from the 10 uA diode, V_DSAT under 0.15 V
XMtfn kfn vtail_fast vss vss sg13_lv_nmos w=72u l=4u ng=8

* low-power slice input pair
XMlp da vinp slp vss sg13_lv_nmos w=32u l=1u ng=4  ; same current density as the fast pair
XMln db vinn sln vss sg13_lv_nmos w=32u l=1u ng=4
XRl slp sln vss rppd w=1u l=36u  ; 9.4 kOhm, +-68% at 200 mV keeps the low-power top under 10.6 MHz

* low-power tails
XMtlp slp vtail_low vss vss sg13_lv_nmos w=24u l=4u ng=4  ; 19 uA at the fast tails' density
XMtln sln vtail_low vss vss sg13_lv_nmos w=24u l=4u ng=4

* tune mirror A
XMda da da vdd vdd sg13_lv_pmos w=150u l=1u ng=10  ; low V_SG for the input pair's drain room at full scale
XMra rail_a da vdd vdd sg13_lv_pmos w=300u l=1u ng=20  ; 1:2, long channel for R_thev

* tune mirror B
XMdb db db vdd vdd sg13_lv_pmos w=150u l=1u ng=10
XMrb rail_b db vdd vdd sg13_lv_pmos w=300u l=1u ng=20

.ends
