* Behavioural phase sync, matched reference, detector flop and lock window

* Phase sync: run is sampled on every rising ref edge, so the ring stops and restarts on the reference
.subckt beh_phasesync vdd vss ref run en delay=200p
aref [ref run] [dref drun] beh_in
async drun dref NULL NULL den denb beh_flop
.model beh_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
adelay den den_late beh_sync
.model beh_sync d_buffer rise_delay={delay} fall_delay={delay}
aen [den_late] [en] beh_out
.ends beh_phasesync

* Matched reference: the sync delay of the restart path
.subckt beh_refmatch vdd vss ref ref_m delay=200p
aref [ref] [dref] beh_in
abuf dref dref_m beh_delay
.model beh_delay d_buffer rise_delay={delay} fall_delay={delay}
aout [dref_m] [ref_m] beh_out
.ends beh_refmatch

* Bang-bang flop: early = 1 when fb rose before ref_m
.subckt beh_bbpd vdd vss ref_m fb early
ain [ref_m fb] [dref dfb] beh_in
aflop dfb dref NULL NULL dearly dlate beh_pd
.model beh_pd d_dff clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
aout [dearly] [early] beh_out
.ends beh_bbpd

* Lock window: in_window = 1 when |t(fb) - t(ref_m)| < window. Both flops sample at ref_m + window, one sees
* fb and one fb delayed by twice the window; fb high is far longer than the window.
.subckt beh_lockdet vdd vss ref_m fb in_window window=500p
ain [ref_m fb] [dref dfb] beh_in
aclk dref dclk beh_late
.model beh_late d_buffer rise_delay={window} fall_delay={window}
afbl dfb dfbl beh_late2
.model beh_late2 d_buffer rise_delay={2*window} fall_delay={2*window}
anear dfb dclk NULL NULL dnear dnearb beh_look
aold dfbl dclk NULL NULL dold doldb beh_look
.model beh_look d_dff clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
awin [dnear doldb] dwin beh_and
.model beh_and d_and rise_delay=1p fall_delay=1p
aout [dwin] [in_window] beh_out
.ends beh_lockdet

* Bridges at the logic interface: mid-rail threshold, 50 ps edges
.model beh_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model beh_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
