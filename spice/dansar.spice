* DANSAR top level: analog blocks and the co-simulated sequencer
* The including deck defines the model dansar_sequencer (d_cosim), because the path of the
* compiled sequencer depends on where the deck runs.
.subckt dansar vinp vinn vref vdda vssa vddd vssd clk rst_n
+ trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cal_en cal_bit2 cal_bit1 cal_bit0 cal_dir cal_count6 cal_count5 cal_count4 cal_count3 cal_count2 cal_count1 cal_count0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_out

* logic interface
* Threshold at mid-supply on both sides, because a clock passing through an unknown
* level reaches Icarus as a second rising edge.
.model dansar_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model dansar_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=500p t_fall=500p
abridge_in [clk rst_n outp cal_en cal_bit2 cal_bit1 cal_bit0 cal_dir cal_count6 cal_count5 cal_count4 cal_count3
+ cal_count2 cal_count1 cal_count0 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4
+ trim3 trim2 trim1 trim0]
+ [d_clk d_rst_n d_comp d_cal_en d_cal_bit2 d_cal_bit1 d_cal_bit0 d_cal_dir d_cal_count6 d_cal_count5 d_cal_count4 d_cal_count3
+ d_cal_count2 d_cal_count1 d_cal_count0 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4
+ d_trim3 d_trim2 d_trim1 d_trim0] dansar_to_logic
asequencer [d_clk d_rst_n d_comp d_cal_en d_cal_bit2 d_cal_bit1 d_cal_bit0 d_cal_dir d_cal_count6 d_cal_count5 d_cal_count4 d_cal_count3
+ d_cal_count2 d_cal_count1 d_cal_count0 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4
+ d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_dacp10 d_dacp9 d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0 d_dacn10
+ d_dacn9 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_sample d_track
+ d_comp_en d_firep4 d_firep3 d_firep2 d_firep1 d_firep0 d_firen4 d_firen3 d_firen2 d_firen1 d_firen0 d_halfp
+ d_halfn d_valid d_cal_out d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0] dansar_sequencer
abridge_out [d_dacp10 d_dacp9 d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0 d_dacn10
+ d_dacn9 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_sample d_track
+ d_comp_en d_firep4 d_firep3 d_firep2 d_firep1 d_firep0 d_firen4 d_firen3 d_firen2 d_firen1 d_firen0 d_halfp
+ d_halfn d_valid d_cal_out d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0]
+ [dacp10 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn10
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 sample track
+ comp_en firep4 firep3 firep2 firep1 firep0 firen4 firen3 firen2 firen1 firen0 halfp
+ halfn valid cal_out code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0] dansar_to_analog

* analog blocks
xsampler vinp vinn sample track topmp toplp topmn topln
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ released vref vdda vssa sampler
xcdacp topmp toplp bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ dacp10 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 released vref vdda vssa cdac
xcdacn topmn topln bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ dacn10 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 released vref vdda vssa cdac
xbridge topmp toplp topmn topln bridge
xcidac topmp topmn firep0 firep1 firep2 firep3 firep4 halfp firen0 firen1 firen2 firen3 firen4 halfn
+ clk released vb vdda vssa ci_dac
xcibias vb vdda vssa ci_bias
* The N plate drives the positive input, so outp is high when the DAC is below the input.
xcomp topmn topmp clk comp_en outp outn vdda vssa comparator
.ends dansar
