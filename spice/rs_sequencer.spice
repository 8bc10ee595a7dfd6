.subckt rs_sequencer vdd vss tick en_sync rst_n fast pd_int charge reset_cm neutral_req
+ fast_q

* inputs into the event domain
* equal thresholds, so an input edge never passes through an unknown state
* that the register-transfer model would take for a second clock edge
ain [tick en_sync rst_n fast] [tick_e en_sync_e rst_n_e fast_e] rs_sequencer_in
.model rs_sequencer_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* compiled register-transfer model; inputs and outputs follow the port order of the module
arun [tick_e en_sync_e rst_n_e fast_e]
+ [pd_e charge_e reset_cm_e reset_dm_e neutral_e ready_e fast_q_e] rs_sequencer_rtl
.model rs_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rs_sequencer.vvp"]
+ delay=10p

* back to voltages; the high level sits at the top supply, so no buffer input pmos
* is left partly on at any corner
* d_cosim holds every output low until the model first runs at time zero, so the
* operating point sees the awake levels; testbenches start from a transient
aout [pd_e charge_e reset_cm_e reset_dm_e neutral_e ready_e fast_q_e]
+ [pd_a charge_a reset_cm_a reset_dm_a neutral_a ready_a fast_q_a] rs_sequencer_out
.model rs_sequencer_out dac_bridge out_low=0 out_high=1.32 out_undef=0.6 t_rise=20p t_fall=20p

* output drivers; the model's reset_dm and ready follow its neutral request, from which the
* driver makes both, so only that one leaves
xbpd pd_int pd_a vdd vss sg13g2_buf_2
xbcharge charge charge_a vdd vss sg13g2_buf_2
xbcm reset_cm reset_cm_a vdd vss sg13g2_buf_2
xbneutral neutral_req neutral_a vdd vss sg13g2_buf_2
xbfast fast_q fast_q_a vdd vss sg13g2_buf_2

.ends
