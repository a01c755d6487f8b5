* core

.subckt core vdd vss vinp vinn vtail_fast vtail_low vcascode sel_fast sel_low
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14

* ring currents
Xgm vdd vss vinp vinn vtail_fast vtail_low vcascode sel_fast rail_a rail_b transconductor

* ring A
Xa rail_a vss sel_low sel_fast ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ring

* ring B
Xb rail_b vss sel_low sel_fast tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 ring

* multi-edge clears
Xclear_a vdd vss rail_a ta0 ta3 ta5 ta6 ta9 ta10 ta12 ring_clear
Xclear_b vdd vss rail_b tb0 tb3 tb5 tb6 tb9 tb10 tb12 ring_clear

.ends
