* ring

.subckt ring rail vss sel_low t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* stage 0
XMp0 t0 t14 rail rail sg13_lv_pmos w=40u l=0.5u ng=8  ; twice the nmos for balanced edges, well on the rail
XMn0 t0 t14 vss vss sg13_lv_nmos w=20u l=0.5u ng=4  ; gate area sets the stage load, 55 MHz at 150 uA
XC0 t0 c0 cap_cmim w=20u l=20u  ; 600 fF, keeps the low-power range inside 1.25 to 10.6 MHz
XMs0 c0 sel_low vss vss sg13_lv_nmos w=1u l=0.13u  ; 2 kOhm on, far below the cap at 10 MHz
Xw0 t0 vss cparasitic c=4f  ; wire estimate, stage and two latch inputs

* stage 1
XMp1 t1 t0 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn1 t1 t0 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC1 t1 c1 cap_cmim w=20u l=20u
XMs1 c1 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw1 t1 vss cparasitic c=4f

* stage 2
XMp2 t2 t1 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn2 t2 t1 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC2 t2 c2 cap_cmim w=20u l=20u
XMs2 c2 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw2 t2 vss cparasitic c=4f

* stage 3
XMp3 t3 t2 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn3 t3 t2 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC3 t3 c3 cap_cmim w=20u l=20u
XMs3 c3 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw3 t3 vss cparasitic c=4f

* stage 4
XMp4 t4 t3 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn4 t4 t3 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC4 t4 c4 cap_cmim w=20u l=20u
XMs4 c4 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw4 t4 vss cparasitic c=4f

* stage 5
XMp5 t5 t4 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn5 t5 t4 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC5 t5 c5 cap_cmim w=20u l=20u
XMs5 c5 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw5 t5 vss cparasitic c=4f

* stage 6
XMp6 t6 t5 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn6 t6 t5 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC6 t6 c6 cap_cmim w=20u l=20u
XMs6 c6 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw6 t6 vss cparasitic c=4f

* stage 7
XMp7 t7 t6 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn7 t7 t6 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC7 t7 c7 cap_cmim w=20u l=20u
XMs7 c7 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw7 t7 vss cparasitic c=4f

* stage 8
XMp8 t8 t7 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn8 t8 t7 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC8 t8 c8 cap_cmim w=20u l=20u
XMs8 c8 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw8 t8 vss cparasitic c=4f

* stage 9
XMp9 t9 t8 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn9 t9 t8 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC9 t9 c9 cap_cmim w=20u l=20u
XMs9 c9 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw9 t9 vss cparasitic c=4f

* stage 10
XMp10 t10 t9 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn10 t10 t9 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC10 t10 c10 cap_cmim w=20u l=20u
XMs10 c10 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw10 t10 vss cparasitic c=4f

* stage 11
XMp11 t11 t10 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn11 t11 t10 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC11 t11 c11 cap_cmim w=20u l=20u
XMs11 c11 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw11 t11 vss cparasitic c=4f

* stage 12
XMp12 t12 t11 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn12 t12 t11 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC12 t12 c12 cap_cmim w=20u l=20u
XMs12 c12 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw12 t12 vss cparasitic c=4f

* stage 13
XMp13 t13 t12 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn13 t13 t12 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC13 t13 c13 cap_cmim w=20u l=20u
XMs13 c13 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw13 t13 vss cparasitic c=4f

* stage 14
XMp14 t14 t13 rail rail sg13_lv_pmos w=40u l=0.5u ng=8
XMn14 t14 t13 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XC14 t14 c14 cap_cmim w=20u l=20u
XMs14 c14 sel_low vss vss sg13_lv_nmos w=1u l=0.13u
Xw14 t14 vss cparasitic c=4f

.ends
