fe_seq smoke test in ngspice d_cosim
* Run from the project root after `make seq`, because sim_args is relative to the working directory.

.param vdd=1.8 smoke_target=21

* Supply, clock and controls
vdd vdd 0 {vdd}
vclk clk_a 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrstn rstn_a 0 pwl(0 0 30n 0 31n {vdd})
vpd pd_a 0 pwl(0 {vdd} 108n {vdd} 109n 0)

* Sequencer
* Bridge thresholds are equal because a level between in_low and in_high reaches Icarus as x, and 0-x-1 on
* clk would be two rising edges.
.model seq_in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["build/fe_seq_cosim.vvp"] delay=0.5n

aseq_in [clk_a rstn_a pd_a cmp_a] [clk_d rstn_d pd_d cmp_d] seq_in_bridge
aseq [clk_d rstn_d pd_d cmp_d] [rst_d calrst_d calgo_d strobe_d c4_d c3_d c2_d c1_d c0_d ready_d] seq_logic
aseq_out [rst_d calrst_d calgo_d strobe_d c4_d c3_d c2_d c1_d c0_d ready_d]
+ [rst calrst calgo strobe c4 c3 c2 c1 c0 ready] seq_out_bridge

* Output loads
crst rst 0 10f
ccalrst calrst 0 10f
ccalgo calgo 0 10f
cstrobe strobe 0 10f
cc4 c4 0 10f
cc3 c3 0 10f
cc2 c2 0 10f
cc1 c1 0 10f
cc0 c0 0 10f
cready ready 0 10f

* Comparator stand-in
* The code is read back from the analog outputs and compared with the target code plus half a step. A flip-flop
* latches the decision on the rising strobe, so CMP is 1 while the trial code is at or below the target.
bcode code_value 0 v=(16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
bbelow below_a 0 v=v(code_value) < {smoke_target + 0.5} ? {vdd} : 0
abelow [below_a strobe calrst] [below_d strobe_d2 calrst_d2] seq_in_bridge
.model cmp_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n
acmp below_d strobe_d2 zero_d calrst_d2 cmp_latch_d cmp_latch_nd cmp_latch
azero zero_d constant_zero
.model constant_zero d_pulldown
acmp_out [cmp_latch_d] [cmp_a] seq_out_bridge

.control
set num_threads=1
tran 0.1n 2.5u

* Start every figure at -1 so that a failed measure is caught instead of leaving a stale value
let pd_fall_time = -1
let rst_fall_time = -1
let ready_rise_time = -1
let code_final = -1
meas tran pd_fall_time when v(pd_a)=0.9 fall=1
meas tran rst_fall_time when v(rst)=0.9 fall=1
meas tran ready_rise_time when v(ready)=0.9 rise=1
meas tran code_final find v(code_value) at=2.4u
if pd_fall_time < 0 or rst_fall_time < 0 or ready_rise_time < 0 or code_final < 0
  echo "seq_smoke: a measure failed, is build/fe_seq_cosim.vvp built?"
  quit 1
end

let rst_fall_cycles = (rst_fall_time - pd_fall_time) / 20n
let ready_rise_cycles = (ready_rise_time - pd_fall_time) / 20n
let smoke_code = floor(code_final + 0.5)
print rst_fall_cycles ready_rise_cycles
echo "smoke_code = $&smoke_code"
.endc

.end
