* decoder co-simulation

.subckt decoder_cosim clk rst_n range
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
+ code0 code1 code2 code3 code4 code5 valid range_sync

* Both thresholds sit at mid-supply, so an input never passes through x.
* Icarus takes 0 to x and x to 1 as two rising edges and would clock twice.
.model decoder_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model decoder_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p
.model decoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decoder.vvp"] delay=10p

* bridge the inputs
ainputs
+ [clk rst_n range
+ sa14 sa13 sa12 sa11 sa10 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0
+ sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0]
+ [d_clk d_rst_n d_range
+ d_sa14 d_sa13 d_sa12 d_sa11 d_sa10 d_sa9 d_sa8 d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0
+ d_sb14 d_sb13 d_sb12 d_sb11 d_sb10 d_sb9 d_sb8 d_sb7 d_sb6 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0]
+ decoder_in

* run the decoder, most significant bit first
adecoder
+ [d_clk d_rst_n d_range
+ d_sa14 d_sa13 d_sa12 d_sa11 d_sa10 d_sa9 d_sa8 d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0
+ d_sb14 d_sb13 d_sb12 d_sb11 d_sb10 d_sb9 d_sb8 d_sb7 d_sb6 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_range_sync]
+ decoder_logic

* bridge the outputs
aoutputs
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_range_sync]
+ [code5 code4 code3 code2 code1 code0 valid range_sync]
+ decoder_out

.ends
