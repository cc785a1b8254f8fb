* LEG RULE OF THE TUNER
* A rising edge of mlevel sets a flag, which reaches the clock domain through two
* flops. The leg then goes off for 8 cycles, during which the flag is held clear,
* and comes on again. rule low holds the leg off.
.subckt master_rule clk mlevel master_en rule high leg
abridge_in [clk mlevel master_en rule high] [clk_d mlevel_d en_d rule_d one_d] to_digital
acatch one_d mlevel_d NULL off_d flag NULL flop
async1 flag clk_d NULL NULL seen1 NULL flop
async2 seen1 clk_d NULL NULL seen2 NULL flop
abusy [held0 held1 held2 held3 held4 held5 held6] busy_d or7
ainv_busy busy_d idle_d inverter
astart [seen2 idle_d] start_d and2
aheld0 start_d clk_d NULL NULL held0 NULL flop
aheld1 held0 clk_d NULL NULL held1 NULL flop
aheld2 held1 clk_d NULL NULL held2 NULL flop
aheld3 held2 clk_d NULL NULL held3 NULL flop
aheld4 held3 clk_d NULL NULL held4 NULL flop
aheld5 held4 clk_d NULL NULL held5 NULL flop
aheld6 held5 clk_d NULL NULL held6 NULL flop
aoff [start_d busy_d] off_d or2
ainv_off off_d on_d inverter
aleg [en_d rule_d on_d] leg_d and3
abridge_out [leg_d] [leg] to_analog
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model flop d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p ic=0
.model inverter d_inverter rise_delay=100p fall_delay=100p
.model and2 d_and rise_delay=100p fall_delay=100p
.model and3 d_and rise_delay=100p fall_delay=100p
.model or2 d_or rise_delay=100p fall_delay=100p
.model or7 d_or rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends master_rule
