* transconductor

.subckt transconductor vdd vss vinp vinn vtail_fast vtail_low vcascode sel_fast rail_a rail_b

* fast slice input pair
XMfp da vinp sfp vss sg13_lv_nmos w=96u l=1u ng=8  ; near weak inversion, modulation holds at hot, sigma VT 0.4 mV
XMfn db vinn sfn vss sg13_lv_nmos w=96u l=1u ng=8
XRf sfp sfn vss rppd w=2u l=7u  ; 0.91 kOhm, +-73% current at 200 mV at fast_hot with the gate drop current

* fast tails behind cascodes and range switches
XMcfp sfp vcascode_fast cfp vss sg13_lv_nmos w=80u l=1u ng=8  ; wide for a low V_DSAT, long for vcascode to track
XMcfn sfn vcascode_fast cfn vss sg13_lv_nmos w=80u l=1u ng=8
XMsfp cfp sel_fast kfp vss sg13_lv_nmos w=20u l=0.13u ng=2  ; 4 mV at 56 uA, under the cascode to keep its channel charge
XMsfn cfn sel_fast kfn vss sg13_lv_nmos w=20u l=0.13u ng=2
XMtfp kfp vtail_fast vss vss sg13_lv_nmos w=67u l=4u ng=8  ; 52 uA at the reference's V_DS, with the gate drop 156 uA of ring current
XMtfn kfn vtail_fast vss vss sg13_lv_nmos w=67u l=4u ng=8

* low-power slice input pair
XMlp da vinp slp vss sg13_lv_nmos w=32u l=1u ng=4  ; same current density as the fast pair
XMln db vinn sln vss sg13_lv_nmos w=32u l=1u ng=4
XRl slp sln vss rppd w=1u l=36u  ; 9.4 kOhm, +-68% at 200 mV keeps the low-power top under 10.6 MHz

* low-power tails behind cascodes
XMclp slp vcascode_low klp vss sg13_lv_nmos w=32u l=1u ng=4  ; the fast cascodes' density
XMcln sln vcascode_low kln vss sg13_lv_nmos w=32u l=1u ng=4
XMtlp klp vtail_low vss vss sg13_lv_nmos w=25u l=4u ng=4  ; 17.5 uA at the fast tails' density
XMtln kln vtail_low vss vss sg13_lv_nmos w=25u l=4u ng=4

* cascode gate lines
* Each slice has its own filter, so the fast cascodes' kick at a range change
* does not reach the low-power tails.
XRcf vcascode vcascode_fast vss rppd w=0.5u l=19u  ; 10 kOhm
XRcl vcascode vcascode_low vss rppd w=0.5u l=19u  ; 10 kOhm
XMdcf vss vcascode_fast vss vss sg13_lv_nmos w=20u l=10u  ; 1.8 pF, holds the fast line within 30 mV at a range change

* tune mirror A
XMda da ga vdd vdd sg13_lv_pmos w=150u l=1u ng=10  ; low V_SG for the input pair's drain room at full scale
XMra rail_a ga vdd vdd sg13_lv_pmos w=300u l=1u ng=20  ; 1:2, long channel for R_thev

* tune mirror B
XMdb db gb vdd vdd sg13_lv_pmos w=150u l=1u ng=10
XMrb rail_b gb vdd vdd sg13_lv_pmos w=300u l=1u ng=20

* mirror gate drop
* In the fast range 7.5 uA through a triode pmos holds each mirror gate below its
* diode's drain, so the pairs stay saturated at full scale on a low supply. The
* drop grows when the supply is low, the devices slow and the current high, and
* shrinks at fast_hot, where the diodes' own drain room is smallest. The drop's
* resistance and the mirror gates set a pole in the diode loop, so a smaller
* resistance with more current is needed for a full-scale step to settle at slow_cold.
XMga ga vss da vdd sg13_lv_pmos w=4u l=1u  ; 115 mV to 205 mV at slow_cold, 45 mV to 60 mV at fast_hot
XMgb gb vss db vdd sg13_lv_pmos w=4u l=1u
XMka ja vtail_fast vss vss sg13_lv_nmos w=10.5u l=4u  ; 7.5 uA from the 10 uA diode
XMkb jb vtail_fast vss vss sg13_lv_nmos w=10.5u l=4u
XMwa ga sel_fast ja vss sg13_lv_nmos w=1u l=0.13u  ; off in low power, where 7.5 uA would be a fifth of the ring current
XMwb gb sel_fast jb vss sg13_lv_nmos w=1u l=0.13u
XMya ga sel_fast da vdd sg13_lv_pmos w=4u l=0.13u  ; shorts the drop in low power, for the gate's speed at slow_cold
XMyb gb sel_fast db vdd sg13_lv_pmos w=4u l=0.13u

.ends
