* bias

.subckt bias vdd vss iref range vtail_fast vtail_low vcascode sel_fast sel_low

* cascoded reference
* A follower drives the mirror gate from the cascode's drain. At fast_hot V_GS of
* the long devices falls to about 0.3 V, and with the gate tied to the drain the
* cascode would leave saturation. XCi keeps the loop through the follower stable.
XMrc iref vcascode kref vss sg13_lv_nmos w=16u l=1u ng=2  ; the fast cascodes' density, so kref tracks the tails' drains
XMr kref vgate vss vss sg13_lv_nmos w=14u l=4u ng=2  ; 10 uA at the tails' current density, tails mirror it
XMfg vdd iref vgate vss sg13_lv_nmos w=1u l=1u  ; iref about 0.35 V above vgate
XMsg vgate vgate vss vss sg13_lv_nmos w=7u l=4u  ; 5 uA for the follower
XCi iref vss cap_cmim w=30u l=30u  ; 1.3 pF

* cascode gate line
* A diode of a sixth of the reference's W/L on its own copy of the reference
* current follows the tails' V_DSAT over the corners.
XMcc pcas vgate vss vss sg13_lv_nmos w=14u l=4u ng=2  ; copy of the 10 uA
XMcp pcas pcas vdd vdd sg13_lv_pmos w=4u l=2u
XMco vcascode pcas vdd vdd sg13_lv_pmos w=4u l=2u
XMcd vcascode vcascode vss vss sg13_lv_nmos w=2.3u l=4u  ; 60 mV or more over V_DSAT for every tail and cascode at slow_cold

* tail gate lines
* Each line is fed from the mirror gate through its own filter resistor, so the
* range switches never reach the reference or the other line.
XRf vgate vtail_fast vss rppd w=0.5u l=19u  ; 10 kOhm, 70 ns with the fast tail gates
XRl vgate vtail_low vss rppd w=0.5u l=19u  ; 10 kOhm, 30 ns with the low-power tail gates
Xwf vtail_fast vss cparasitic c=20f  ; wire estimate to the tails
Xwl vtail_low vss cparasitic c=20f  ; wire estimate to the tails

* charge cancel on the fast tail line
* At the change to low power the fast tails' drains fall into triode, and their
* gate charge pulls vtail_fast down while sel_low rises. This gate on sel_low puts
* back about that charge, with edges that do not quite match (design notes).
XMkc sel_low vtail_fast sel_low vss sg13_lv_nmos w=48u l=4u ng=4  ; gate area set by the kick seen on vtail_fast at typical

* range buffer
XMi1p rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi2p sel_fast rangeb vdd vdd sg13_lv_pmos w=4u l=0.13u  ; drives the two fast tail switches
XMi2n sel_fast rangeb vss vss sg13_lv_nmos w=2u l=0.13u
XMi3p sel_low sel_fast vdd vdd sg13_lv_pmos w=4u l=0.13u  ; drives the 30 load switches
XMi3n sel_low sel_fast vss vss sg13_lv_nmos w=2u l=0.13u
Xws sel_low vss cparasitic c=30f  ; wire estimate along both rings

.ends
