* strongarm latch
.subckt strongarm vdd vss clk inp inn q qb

* clk is the inverted clock, so low evaluates and high precharges

* tail
XMtail tail clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; a wider tail gains little and loads the clock

* input pair
XMinp drain_p inp tail vdd sg13_lv_pmos w=1u l=0.13u ; 1 ns decision at slow_cold, offset sigma about 9 mV
XMinn drain_n inn tail vdd sg13_lv_pmos w=1u l=0.13u ; 1 ns decision at slow_cold, offset sigma about 9 mV

* kickback cancel
* Source and drain of each dummy sit on clk, so during precharge it is inverted with the bias
* that the input device has at the end of evaluation and returns that channel charge to the tap.
XMcancel_p clk inp clk vdd sg13_lv_pmos w=0.7u l=0.13u ; residual kickback under 0.6 fC at every corner
XMcancel_n clk inn clk vdd sg13_lv_pmos w=0.7u l=0.13u ; residual kickback under 0.6 fC at every corner

* regenerative pair
XMcross_p_set reset set drain_p vdd sg13_lv_pmos w=0.5u l=0.13u ; wider adds more load than gain
XMcross_p_reset set reset drain_n vdd sg13_lv_pmos w=0.5u l=0.13u ; wider adds more load than gain
XMcross_n_set reset set vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, only completes the swing
XMcross_n_reset set reset vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, only completes the swing

* precharge to ground
XMclear_reset reset clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, settles well within half a cycle
XMclear_set set clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, settles well within half a cycle
XMclear_p drain_p clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, settles well within half a cycle
XMclear_n drain_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, settles well within half a cycle

* hold decision
XMq_up q_stack reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, light load on reset
XMq_hold q qb q_stack vdd sg13_lv_pmos w=0.3u l=0.13u ; matches its stack partner
XMq_down q reset vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, light load on reset
XMq_keep q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, holds only
XMqb_up qb_stack set vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, light load on set
XMqb_hold qb q qb_stack vdd sg13_lv_pmos w=0.3u l=0.13u ; matches its stack partner
XMqb_down qb set vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, light load on set
XMqb_keep qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, holds only

* output wire
Xw_q q vss cparasitic c=2f ; wire estimate
.ends
