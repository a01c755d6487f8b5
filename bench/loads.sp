* decoder input loads

.subckt decoder_loads vss
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
Xa0 sa0 vss cparasitic c=5f  ; flip-flop input and route, estimate
Xa1 sa1 vss cparasitic c=5f
Xa2 sa2 vss cparasitic c=5f
Xa3 sa3 vss cparasitic c=5f
Xa4 sa4 vss cparasitic c=5f
Xa5 sa5 vss cparasitic c=5f
Xa6 sa6 vss cparasitic c=5f
Xa7 sa7 vss cparasitic c=5f
Xa8 sa8 vss cparasitic c=5f
Xa9 sa9 vss cparasitic c=5f
Xa10 sa10 vss cparasitic c=5f
Xa11 sa11 vss cparasitic c=5f
Xa12 sa12 vss cparasitic c=5f
Xa13 sa13 vss cparasitic c=5f
Xa14 sa14 vss cparasitic c=5f
Xb0 sb0 vss cparasitic c=5f
Xb1 sb1 vss cparasitic c=5f
Xb2 sb2 vss cparasitic c=5f
Xb3 sb3 vss cparasitic c=5f
Xb4 sb4 vss cparasitic c=5f
Xb5 sb5 vss cparasitic c=5f
Xb6 sb6 vss cparasitic c=5f
Xb7 sb7 vss cparasitic c=5f
Xb8 sb8 vss cparasitic c=5f
Xb9 sb9 vss cparasitic c=5f
Xb10 sb10 vss cparasitic c=5f
Xb11 sb11 vss cparasitic c=5f
Xb12 sb12 vss cparasitic c=5f
Xb13 sb13 vss cparasitic c=5f
Xb14 sb14 vss cparasitic c=5f
.ends
