* the sequencer RTL in d_cosim (Icarus), clocked at 50 MHz; PD falls at t_pd
* bridge thresholds are equal because a level between in_low and in_high reaches Icarus as x
VCLK clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
VRSTN rst_n 0 pwl(0 0 5n 0 6n {vdd})
VPDS pd_s 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
RPD pd_s pd 100

.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/fe_seq_cosim.vvp"] delay=0.5n

ASEQIN [clk rst_n pd cmp] [clk_d rst_n_d pd_d cmp_d] seq_in_bridge
ASEQ [clk_d rst_n_d pd_d cmp_d] [rst_d cal_rst_d cal_go_d cal_strobe_d c4_d c3_d c2_d c1_d c0_d ready_d] seq_logic
ASEQOUT [rst_d cal_rst_d cal_go_d cal_strobe_d c4_d c3_d c2_d c1_d c0_d ready_d]
+ [rst_s cal_rst_s cal_go_s cal_strobe_s code4_s code3_s code2_s code1_s code0_s ready] seq_out_bridge

* the microcontroller's logic drives every macro pin through 100 Ohm
RRST rst_s rst 100
RCALR cal_rst_s cal_rst 100
RCALG cal_go_s cal_go 100
RSTR cal_strobe_s cal_strobe 100
RC4 code4_s code4 100
RC3 code3_s code3 100
RC2 code2_s code2 100
RC1 code1_s code1 100
RC0 code0_s code0 100
