* ring

.subckt ring rail vss sel_low sel_fast t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* stage 0
XMp0 t0 t14 rail rail sg13_lv_pmos w=40u l=0.5u ng=8  ; twice the nmos for balanced edges, well on the rail
XMn0 t0 t14 vss vss sg13_lv_nmos w=20u l=0.5u ng=4  ; gate area sets the stage load, 55 MHz at 150 uA
XMs0 t0 sel_low c0 vss sg13_lv_nmos w=4u l=0.13u  ; series switch, 0.7 V of drive at the top of the low-power rail
XMc0 vss c0 vss vss sg13_lv_nmos w=17u l=5u  ; gate load, its threshold follows the ring's, so the low-power spread over corners falls
XMh0 c0 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds the load gate at vss in the fast range, never floating
Xw0 t0 vss cparasitic c=4f  ; wire estimate, stage and two latch inputs

* stage 1
XMp1 t1 t0 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn1 t1 t0 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs1 t1 sel_low c1 vss sg13_lv_nmos w=4u l=0.13u
XMc1 vss c1 vss vss sg13_lv_nmos w=17u l=5u
XMh1 c1 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw1 t1 vss cparasitic c=4f

* stage 2
XMp2 t2 t1 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn2 t2 t1 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs2 t2 sel_low c2 vss sg13_lv_nmos w=4u l=0.13u
XMc2 vss c2 vss vss sg13_lv_nmos w=17u l=5u
XMh2 c2 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw2 t2 vss cparasitic c=4f

* stage 3
XMp3 t3 t2 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn3 t3 t2 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs3 t3 sel_low c3 vss sg13_lv_nmos w=4u l=0.13u
XMc3 vss c3 vss vss sg13_lv_nmos w=17u l=5u
XMh3 c3 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw3 t3 vss cparasitic c=4f

* stage 4
XMp4 t4 t3 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn4 t4 t3 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs4 t4 sel_low c4 vss sg13_lv_nmos w=4u l=0.13u
XMc4 vss c4 vss vss sg13_lv_nmos w=17u l=5u
XMh4 c4 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw4 t4 vss cparasitic c=4f

* stage 5
XMp5 t5 t4 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn5 t5 t4 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs5 t5 sel_low c5 vss sg13_lv_nmos w=4u l=0.13u
XMc5 vss c5 vss vss sg13_lv_nmos w=17u l=5u
XMh5 c5 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw5 t5 vss cparasitic c=4f

* stage 6
XMp6 t6 t5 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn6 t6 t5 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs6 t6 sel_low c6 vss sg13_lv_nmos w=4u l=0.13u
XMc6 vss c6 vss vss sg13_lv_nmos w=17u l=5u
XMh6 c6 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw6 t6 vss cparasitic c=4f

* stage 7
XMp7 t7 t6 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn7 t7 t6 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs7 t7 sel_low c7 vss sg13_lv_nmos w=4u l=0.13u
XMc7 vss c7 vss vss sg13_lv_nmos w=17u l=5u
XMh7 c7 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw7 t7 vss cparasitic c=4f

* stage 8
XMp8 t8 t7 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn8 t8 t7 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs8 t8 sel_low c8 vss sg13_lv_nmos w=4u l=0.13u
XMc8 vss c8 vss vss sg13_lv_nmos w=17u l=5u
XMh8 c8 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw8 t8 vss cparasitic c=4f

* stage 9
XMp9 t9 t8 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn9 t9 t8 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs9 t9 sel_low c9 vss sg13_lv_nmos w=4u l=0.13u
XMc9 vss c9 vss vss sg13_lv_nmos w=17u l=5u
XMh9 c9 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw9 t9 vss cparasitic c=4f

* stage 10
XMp10 t10 t9 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn10 t10 t9 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs10 t10 sel_low c10 vss sg13_lv_nmos w=4u l=0.13u
XMc10 vss c10 vss vss sg13_lv_nmos w=17u l=5u
XMh10 c10 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw10 t10 vss cparasitic c=4f

* stage 11
XMp11 t11 t10 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn11 t11 t10 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs11 t11 sel_low c11 vss sg13_lv_nmos w=4u l=0.13u
XMc11 vss c11 vss vss sg13_lv_nmos w=17u l=5u
XMh11 c11 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw11 t11 vss cparasitic c=4f

* stage 12
XMp12 t12 t11 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn12 t12 t11 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs12 t12 sel_low c12 vss sg13_lv_nmos w=4u l=0.13u
XMc12 vss c12 vss vss sg13_lv_nmos w=17u l=5u
XMh12 c12 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw12 t12 vss cparasitic c=4f

* stage 13
XMp13 t13 t12 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn13 t13 t12 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs13 t13 sel_low c13 vss sg13_lv_nmos w=4u l=0.13u
XMc13 vss c13 vss vss sg13_lv_nmos w=17u l=5u
XMh13 c13 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw13 t13 vss cparasitic c=4f

* stage 14
XMp14 t14 t13 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn14 t14 t13 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XMs14 t14 sel_low c14 vss sg13_lv_nmos w=4u l=0.13u
XMc14 vss c14 vss vss sg13_lv_nmos w=17u l=5u
XMh14 c14 sel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw14 t14 vss cparasitic c=4f

.ends

* multi-edge clear
* With one edge, taps 0, 5 and 10 are never high together, nor are taps 0, 3, 6, 9 and 12.
* With three or five edges one group is in phase, its stack outweighs a pull-up that follows
* the rail, and a one-shot holds tap 0 low until the ring has emptied.
.subckt ring_clear vdd vss rail t0 t3 t5 t6 t9 t10 t12

* tap stacks
XMd0 stack_0 t0 vss vss sg13_lv_nmos w=0.3u l=0.5u  ; stage length, at 0.13u it passes a tenth as much at the low-power rail
XMd1 stack_5 t5 stack_0 vss sg13_lv_nmos w=0.3u l=0.5u  ; 0.5% of the stage gate area on each sensed tap
XMd2 sense_three t10 stack_5 vss sg13_lv_nmos w=0.3u l=0.5u
XMd3 stack_3 t3 stack_0 vss sg13_lv_nmos w=0.3u l=0.5u
XMd4 stack_6 t6 stack_3 vss sg13_lv_nmos w=0.3u l=0.5u
XMd5 stack_9 t9 stack_6 vss sg13_lv_nmos w=0.3u l=0.5u
XMd6 sense_five t12 stack_9 vss sg13_lv_nmos w=0.3u l=0.5u

* pull-ups that follow the rail
XMb mirror rail vss vss sg13_lv_nmos w=0.15u l=0.5u  ; gate on the rail, the taps' high level, so it tracks the stacks over range and corner
XMm mirror mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMu3 sense_three mirror vdd vdd sg13_lv_pmos w=0.5u l=1u  ; 1/40 of the reference, near the geometric mean of the one- and three-edge stack currents
XMu5 sense_five mirror vdd vdd sg13_lv_pmos w=0.15u l=1u  ; 1/133 of the reference, the five-device stack is weaker

* trigger
XMip3 fire sense_three vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMip5 fire sense_five vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMin3 fire sense_three fire_stack vss sg13_lv_nmos w=0.3u l=0.13u
XMin5 fire_stack sense_five vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold timer
XMk hold fire vss vss sg13_lv_nmos w=0.3u l=0.13u
XMv hold mirror vdd vdd sg13_lv_pmos w=1.5u l=1u  ; 1/13 of the reference, holds tap 0 past the half period the ring needs to empty
XCh hold vss cap_cmim w=4u l=4u

* clear gate
XMjp clear hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMjn clear hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMf t0 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=2  ; full-supply gate sinks the whole ring current, two fingers halve the drain on tap 0
.ends
