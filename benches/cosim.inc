* Calibration logic in Icarus through d_cosim, with its bridges

.subckt calibration_logic clk rst_n start comp trim4 trim3 trim2 trim1 trim0 done saturated vdd vss

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(comp vss)] [clk_d rst_n_d start_d comp_d] logic_inputs
.model logic_inputs adc_bridge in_low={vdd/2} in_high={vdd/2}

* LOGIC
* The vector trim[4:0] crosses the d_cosim port list MSB first.
alogic [clk_d rst_n_d start_d comp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d saturated_d] calibration_rtl
.model calibration_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"]

* OUTPUT STAGE
aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d done_d saturated_d]
+ [trim4_o trim3_o trim2_o trim1_o trim0_o done_o saturated_o] logic_outputs
.model logic_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
rtrim4 trim4_o trim4 200
rtrim3 trim3_o trim3 200
rtrim2 trim2_o trim2 200
rtrim1 trim1_o trim1 200
rtrim0 trim0_o trim0 200
rdone done_o done 200
rsaturated saturated_o saturated 200

.ends calibration_logic
