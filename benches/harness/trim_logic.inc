* Receiver with its trim logic in Icarus, SerDes loads and photodiode capacitances.
* The deck supplies vsupply's waveform, the light on inp, EN and the logic's sources.

* RECEIVER
rsupply vdd_source vdd 0.2
xrx inp inn outp outn en trim_clk cmp cmp_en code5 code4 code3 code2 code1 code0 vdd 0 rx
ren en en_source 1k
cphotodiode inp 0 200f
cdummy inn 0 200f
cserdes_p outp 0 100f
cserdes_n outn 0 100f

* LOGIC INPUTS
rclock trim_clk trim_clk_source 50
rreset rst_n rst_n_source 50
renable trim_en trim_en_source 50
creset rst_n 0 5f
cenable trim_en 0 5f

* TRIM SEARCH IN ICARUS
* One threshold at half the supply, so no input passes the unknown state into the logic.
alogic_in [trim_clk rst_n trim_en cmp en] [trim_clk_d rst_n_d trim_en_d cmp_d en_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
asearch [trim_clk_d rst_n_d trim_en_d cmp_d en_d] [done_d cmp_en_d code5_d code4_d code3_d code2_d code1_d code0_d] trim_sar
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
alogic_out [done_d cmp_en_d code5_d code4_d code3_d code2_d code1_d code0_d] [trim_done cmp_en code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
