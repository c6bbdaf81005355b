* ORADET control logic through d_cosim

.subckt oradet_ctrl_cosim VDD VSS clk rst_n decision damp step_en sleep trim0 trim1 trim2 trim3
+ step_on arm release0 release1 release2 release3 release4 release5 release6 done precharge_n
* buffer the inputs
Xin_clk clk clk_buf VDD VSS oradet_ctrl_cosim_inbuf
Xin_rst_n rst_n rst_n_buf VDD VSS oradet_ctrl_cosim_inbuf
Xin_decision decision decision_buf VDD VSS oradet_ctrl_cosim_inbuf
Xin_damp damp damp_buf VDD VSS oradet_ctrl_cosim_inbuf
Xin_step_en step_en step_en_buf VDD VSS oradet_ctrl_cosim_inbuf
Xin_sleep sleep sleep_buf VDD VSS oradet_ctrl_cosim_inbuf

* convert, run the RTL, convert back
* Ports follow the module's declaration order, inputs then outputs, and a
* vector's first node is its MSB. The compiled image is made by the rtl
* target of the Makefile.
Aadc [clk_buf rst_n_buf decision_buf damp_buf step_en_buf sleep_buf]
+ [clk_d rst_n_d decision_d damp_d step_en_d sleep_d] oradet_ctrl_adc
Artl [clk_d rst_n_d decision_d damp_d step_en_d sleep_d]
+ [trim3_d trim2_d trim1_d trim0_d step_on_d arm_d release6_d
+ release5_d release4_d release3_d release2_d release1_d release0_d done_d precharge_n_d] oradet_ctrl_rtl
Adac [trim3_d trim2_d trim1_d trim0_d step_on_d arm_d release6_d
+ release5_d release4_d release3_d release2_d release1_d release0_d done_d precharge_n_d]
+ [trim3_dac trim2_dac trim1_dac trim0_dac step_on_dac arm_dac release6_dac
+ release5_dac release4_dac release3_dac release2_dac release1_dac release0_dac done_dac precharge_n_dac] oradet_ctrl_dac

* Every bridge delay is set, because XSPICE defaults to 1 ns. The DAC level
* is fixed at 1.8 V, so the output drivers scale it to the corner's VDD.
.model oradet_ctrl_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model oradet_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/oradet_ctrl.vvp"] delay=10p
.model oradet_ctrl_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p

* drive the outputs
Xout_trim0 trim0_dac trim0 VDD VSS oradet_ctrl_cosim_outbuf
Xout_trim1 trim1_dac trim1 VDD VSS oradet_ctrl_cosim_outbuf
Xout_trim2 trim2_dac trim2 VDD VSS oradet_ctrl_cosim_outbuf
Xout_trim3 trim3_dac trim3 VDD VSS oradet_ctrl_cosim_outbuf
Xout_step_on step_on_dac step_on VDD VSS oradet_ctrl_cosim_outbuf
Xout_arm arm_dac arm VDD VSS oradet_ctrl_cosim_outbuf
Xout_release0 release0_dac release0 VDD VSS oradet_ctrl_cosim_outbuf
Xout_release1 release1_dac release1 VDD VSS oradet_ctrl_cosim_outbuf
Xout_release2 release2_dac release2 VDD VSS oradet_ctrl_cosim_outbuf
Xout_release3 release3_dac release3 VDD VSS oradet_ctrl_cosim_outbuf
Xout_release4 release4_dac release4 VDD VSS oradet_ctrl_cosim_outbuf
Xout_release5 release5_dac release5 VDD VSS oradet_ctrl_cosim_outbuf
Xout_release6 release6_dac release6 VDD VSS oradet_ctrl_cosim_outbuf
Xout_done done_dac done VDD VSS oradet_ctrl_cosim_outbuf
Xout_precharge_n precharge_n_dac precharge_n VDD VSS oradet_ctrl_cosim_outbuf
.ends oradet_ctrl_cosim

* The pins are behavioural rather than cell inverters, because every
* transistor is evaluated at each time point and the logic's pins are not
* what the benches judge. An input loads its net with 2 fF, and an output
* follows VDD through 300 ohm, so a high level tracks the corner's supply.
.subckt oradet_ctrl_cosim_inbuf in out VDD VSS
Rin in out 1
Cin in VSS 2f
.ends oradet_ctrl_cosim_inbuf

.subckt oradet_ctrl_cosim_outbuf in out VDD VSS
Blevel level VSS V = v(VDD, VSS)*v(in, VSS)/1.8
Rout level out 300
.ends oradet_ctrl_cosim_outbuf
