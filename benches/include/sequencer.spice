.subckt sequencer_dut dvdd dvss strobe test_en tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tpd done

* INPUT BRIDGES
* Both bridges are referenced to ground, so dvss must sit at 0 V.
abridge_in [test_en strobe] [test_en_d strobe_d] sequencer_adc
.model sequencer_adc adc_bridge (in_low={dvdd/2} in_high={dvdd/2})

* SEQUENCER LOGIC
* The first pin of a d_cosim vector is the top bit of the Verilog port.
acosim [test_en_d strobe_d] [done_d tpd_d tsel6_d tsel5_d tsel4_d tsel3_d tsel2_d tsel1_d tsel0_d] sequencer_logic
.model sequencer_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer_cosim.vvp"])

* OUTPUT BRIDGES
abridge_out [tsel0_d tsel1_d tsel2_d tsel3_d tsel4_d tsel5_d tsel6_d tpd_d done_d]
+ [tsel0_b tsel1_b tsel2_b tsel3_b tsel4_b tsel5_b tsel6_b tpd_b done_b] sequencer_dac
.model sequencer_dac dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2})

* OUTPUT BUFFERS
xbuf_tsel0 tsel0_b dvss dvss dvdd dvdd tsel0 sky130_fd_sc_hd__buf_2
xbuf_tsel1 tsel1_b dvss dvss dvdd dvdd tsel1 sky130_fd_sc_hd__buf_2
xbuf_tsel2 tsel2_b dvss dvss dvdd dvdd tsel2 sky130_fd_sc_hd__buf_2
xbuf_tsel3 tsel3_b dvss dvss dvdd dvdd tsel3 sky130_fd_sc_hd__buf_2
xbuf_tsel4 tsel4_b dvss dvss dvdd dvdd tsel4 sky130_fd_sc_hd__buf_2
xbuf_tsel5 tsel5_b dvss dvss dvdd dvdd tsel5 sky130_fd_sc_hd__buf_2
xbuf_tsel6 tsel6_b dvss dvss dvdd dvdd tsel6 sky130_fd_sc_hd__buf_2
xbuf_tpd   tpd_b   dvss dvss dvdd dvdd tpd   sky130_fd_sc_hd__buf_2
xbuf_done  done_b  dvss dvss dvdd dvdd done  sky130_fd_sc_hd__buf_2

.ends sequencer_dut
