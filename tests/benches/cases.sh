# Unless a case names another, the top level is the stand-in in
# tests/cases/bench_bias.spice, with sinks of 1.01, 0.98, 1.03 and 0.96 uA,
# sources of 1.02 and 0.97 uA and iptat of 1.05 uA at the mid trim code.

# OPERATING POINT
deck operating_known operating
expect operating_known i_out_ua 0.002 "1.01 0.98 1.03 0.96 1.02 0.97"
expect operating_known i_ptat_ua 0.002 "1.05"
expect operating_known i_isnk0_ua 0.002 "1.01"
expect operating_known i_isnk1_ua 0.002 "0.98"
expect operating_known i_isnk2_ua 0.002 "1.03"
expect operating_known i_isnk3_ua 0.002 "0.96"
expect operating_known i_isrc0_ua 0.002 "1.02"
expect operating_known i_isrc1_ua 0.002 "0.97"
expect operating_known i_supply_ua 0.002 "5.54"
expect operating_known vsd_src0_v 0.001 "0.31"
expect operating_known vsd_src1_v 0.001 "0.42"
expect operating_known vsd_feed_v 0.001 "0.53"

deck operating_missing_port operating --standin bench_bias_missing_port.spice
fails operating_missing_port

deck operating_no_probe operating --standin bench_bias_no_probe.spice
fails operating_no_probe

deck operating_empty_window operating --edit 's/^\.tran 20n 200u 0 200n$/.tran 20n 100u 0 200n/'
fails operating_empty_window

# iptat scales as (80 + code) / 112 in the stand-in: 1.05 uA * 80 / 112 at
# code 0, and 1.05 uA * 143 / 112 at code 63.
deck operating_code_zero operating --param "code=0"
expect operating_code_zero i_ptat_ua 0.002 "0.75"
expect operating_code_zero i_out_ua 0.002 "1.01 0.98 1.03 0.96 1.02 0.97"

deck operating_code_full operating --param "code=63"
expect operating_code_full i_ptat_ua 0.002 "1.340625"

# WAKE-UP
# Output 3 wakes 30% high, output 5 drifts 5% out of its band from 100 us,
# iptat settles last of those that settle.
deck wake_order wake --param "settle1=3u settle2=2u after3=1.3 settle4=2.5u drift5=0.05 settle6=3.5u"
expect wake_order t_wake_us 0.05 "1.5 3 2 1000 2.5 1000 3.5"
expect wake_order peak_ua 0.005 "1.01 0.98 1.03 1.248 1.02 1.0185 1.05"
expect wake_order peak_ratio 0.005 "1 1 1 1.3 1 1.05 1"
expect wake_order t_wake_1pct_us 0.05 "1.766 3.532 2.354 1000 2.943 1000 4.12"
expect wake_order ring_pct 0.05 "0 0 0 100 0 100 0"

# Output 2 is still settling at the end of the run, from 0.54 of the way into
# power-down, output 4 wakes 30% low, iptat settles first.
deck wake_reversed wake \
  --param "settle0=3u settle1=1.5u settle2=100u settle3=2.5u after4=0.7 settle5=2u settle6=1u"
expect wake_reversed t_wake_us 0.05 "3 1.5 1000 2.5 1000 2 1"
expect wake_reversed peak_ua 0.005 "1.01 0.98 0.9131 0.96 0.714 0.97 1.05"
expect wake_reversed peak_ratio 0.005 "1 1 0.8865 1 0.7 1 1"
expect wake_reversed t_wake_1pct_us 0.05 "3.532 1.766 1000 2.943 1000 2.354 1.177"
expect wake_reversed ring_pct 0.05 "0 0 100 0 100 0 0"

# iptat wakes 30% high, and only its own band fails.
deck wake_ptat_high wake --param "after6=1.3"
expect wake_ptat_high t_wake_us 0.05 "1.5 1.5 1.5 1.5 1.5 1.5 1000"
expect wake_ptat_high peak_ua 0.005 "1.01 0.98 1.03 0.96 1.02 0.97 1.365"
expect wake_ptat_high peak_ratio 0.005 "1 1 1 1 1 1 1.3"
expect wake_ptat_high ring_pct 0.05 "0 0 0 0 0 0 100"

# Output 0 overshoots by 2 uA at 85 us and by 1 uA at 118 us, output 1 by
# 0.5 uA and then 1.5 uA, iptat by 0.4 uA and then 1.2 uA. The 5 uA on every
# output at 70 us, before pd falls, must not count.
deck wake_peaks wake \
  --param "overshoot0=2 late0=1 overshoot1=0.5 late1=1.5 overshoot3=1 overshoot4=3 late5=0.7 asleep=5" \
  --param "overshoot6=0.4 late6=1.2"
expect wake_peaks peak_ua 0.005 "3.01 2.48 1.03 1.96 4.02 1.67 2.25"
expect wake_peaks peak_ratio 0.005 "2.9802 2.5306 1 2.0417 3.9412 1.7216 2.1429"

# Outputs 0, 1, 5 and 6 end the run outside their bands (100). Outputs 3 and
# 4 enter their bands for good after their overshoots, and the loads' tails
# dip below the settled value by less than 0.7% as they recover.
expect wake_peaks ring_pct 0.7 "100 100 0 0 0 100 100"

# Output 3 is in its band when an overshoot of 0.015 uA comes at 85 us, 1.56%
# past its settled 0.96 uA and so inside the band, and it falls back inside 1%
# at 85.68 us.
# Output 1 settles 1.5% high, which is no swing past its settled value.
deck wake_ring wake --param "overshoot3=0.015 after1=1.015"
expect wake_ring ring_pct 0.02 "0 0 0 1.5625 0 0 0"
expect wake_ring t_wake_1pct_us 0.05 "1.766 1000 1.766 5.68 1.766 1.766 1.766"

# A power-down of 2 ms moves the wake and the settled windows with it, and
# every output still settles 1.5 us after pd falls.
deck wake_long_down wake --param "down=2m"
expect wake_long_down t_wake_us 0.05 "1.5 1.5 1.5 1.5 1.5 1.5 1.5"
expect wake_long_down peak_ratio 0.005 "1 1 1 1 1 1 1"

# WAKE HISTORIES
# Every output of the stand-in settles 1.5 us after pd falls. The aborted wake
# leaves the wake filter at 0.932 of the way into power-down, so the last
# wake takes 0.383 us * ln(0.932 / 0.02). Output 2 wakes 30% high after the
# first wake only, against its own end of that wake.
deck wake_history_known wake_history
expect wake_history_known t_ramp_us 0.05 "1.5 1.5 1.5 1.5 1.5 1.5 1.5"
expect wake_history_known peak_ramp_ratio 0.005 "1 1 1 1 1 1 1"
expect wake_history_known t_abort_us 0.05 "1.473 1.473 1.473 1.473 1.473 1.473 1.473"
expect wake_history_known peak_abort_ratio 0.005 "1 1 1 1 1 1 1"

deck wake_history_slow wake_history --param "settle3=3u settle6=2.5u"
expect wake_history_slow t_ramp_us 0.05 "1.5 1.5 1.5 3 1.5 1.5 2.5"

deck wake_history_short_run wake_history --edit 's/^\.tran 5n 85u 0 50n$/.tran 5n 70u 0 50n/'
fails wake_history_short_run

deck wake_history_no_abort wake_history --edit 's/ 61u 0 61.002u {dvdd} 62u {dvdd} 62.002u 0)$/)/'
fails wake_history_no_abort

# The stand-in's supply current settles with a time constant of 1 us over
# ln 50, and the sources and iptat with 1.5 us, so a plain wake draws
# 0.636 pC and 0.763 + 0.403 pC less than the active current would.
deck wake_charge_settling wake
expect wake_charge_settling q_wake_pc 0.02 "-1.802"

# 3 pC at 89 us and the 2 pC of source 0's overshoot at 85 us count, and
# 4 pC at 91 us, past the 10 us window, does not.
deck wake_charge_drawn wake --param "wake_charge=3p overshoot4=2 late_charge=4p"
expect wake_charge_drawn q_wake_pc 0.02 "3.198"

# A run that ends 8 us after the wake leaves no settled window clear of it.
deck wake_short_run wake --edit 's/^\.tran 5n {down + 100u} 0 50n$/.tran 5n {down + 68u} 0 50n/'
fails wake_short_run

deck wake_no_pd_fall wake --edit 's/{60\.002u + down} 0)$/{60.002u + down} {dvdd})/'
fails wake_no_pd_fall

# START-UP
deck startup_slow_ramp startup
expect startup_slow_ramp i_out_ua 0.002 "1.01 0.98 1.03 0.96 1.02 0.97 1.05"

deck startup_fast_ramp startup --param "ramp=1e-5"
expect startup_fast_ramp i_out_ua 0.002 "1.01 0.98 1.03 0.96 1.02 0.97 1.05"

# iptat runs at code 0 (0.75 uA) until dvdd is up, then halves to 0.525 uA in
# the dip window, which is 30% below its current before.
deck startup_late_dvdd startup_late_dvdd \
  --param "dip0=0.05 dip1=0.02 dip3=0.08 dip4=0.03 dip5=0.01 dip6=0.5 tpd_glitch=0.7 tsel_glitch=0.4"
expect startup_late_dvdd dip_pct 0.05 "5 2 0 8 3 1 30"
expect startup_late_dvdd i_out_ua 0.002 "1.01 0.98 1.03 0.96 1.02 0.97 1.05"
expect startup_late_dvdd tpd_high 0.005 "0.7"
expect startup_late_dvdd tsel_high 0.005 "0.4"

# POWER-DOWN
deck powerdown_known powerdown
expect powerdown_known i_supply_na 0.01 "20"
expect powerdown_known i_analog_na 0.01 "12.5"
expect powerdown_known i_sequencer_na 0.01 "7.5"
expect powerdown_known i_beta_ref_na 0.01 "1.1"
expect powerdown_known i_startup_na 0.01 "2.2"
expect powerdown_known i_cascode_bias_na 0.01 "3.3"
expect powerdown_known i_source_bank_na 0.01 "4.4"
expect powerdown_known i_ptat_core_na 0.01 "7.7"
expect powerdown_known i_ptat_trim_na 0.01 "8.8"
expect powerdown_known i_test_mux_na 0.01 "5.5"
expect powerdown_known i_power_down_na 0.01 "6.6"

# SINK HEADROOM
# Each sink changes linearly from 0.9 V to 0.575 V (mid) and on to 0.25 V (low).
deck headroom_order headroom \
  --param "mid0=-0.01 low0=-0.02 mid1=0.01 low1=0.02 mid2=0.01 low2=-0.03 mid3=-0.01 low3=0.04"
expect headroom_order i_drop_pct 0.05 "2 2 3 4"

deck headroom_reversed headroom \
  --param "mid0=-0.01 low0=0.04 mid1=0.01 low1=-0.03 mid2=0.01 low2=0.02 mid3=-0.01 low3=-0.02"
expect headroom_reversed i_drop_pct 0.05 "4 3 2 2"

# Sink 3 turns off at 0.36 V, so its output never reaches 0.25 V.
deck headroom_collapsed_sink headroom --param "mid3=-0.6 low3=-1.2"
fails headroom_collapsed_sink

# SOURCE HEADROOM
# Each source changes linearly from 0 V to 0.725 V (middle) and on to 1.45 V
# (high), which is avdd - 0.35 V.
deck source_headroom_order source_headroom \
  --param "middle4=0.01 high4=-0.02 middle5=-0.01 high5=0.03 middle6=-0.025 high6=0.01"
expect source_headroom_order i_change_pct 0.05 "2 3 2.5"

# Source 1 is 3% high at 0.725 V and only 1% high at 1.45 V, iptat 3.5% high
# and then 1.5% low.
deck source_headroom_reversed source_headroom \
  --param "middle4=-0.01 high4=0.04 middle5=0.03 high5=0.01 middle6=0.035 high6=-0.015"
expect source_headroom_reversed i_change_pct 0.05 "4 3 3.5"

# Source 1 turns off at 1.21 V, so its output never reaches 1.45 V.
deck source_headroom_collapsed source_headroom --param "middle5=-0.6 high5=-1.2"
fails source_headroom_collapsed

# The same for iptat, the last output swept
deck source_headroom_collapsed_ptat source_headroom --param "middle6=-0.6 high6=-1.2"
fails source_headroom_collapsed_ptat

# With the load pairs' common mode starting at 0 V, no output starts below 0 V.
deck source_headroom_high_start source_headroom --edit 's/pwl(0 -1\.3 50u -1\.3 /pwl(0 0 50u 0 /'
fails source_headroom_high_start

deck source_headroom_short_run source_headroom --edit 's/^\.tran 250n 2450u 0 2.5u$/.tran 250n 2000u 0 2.5u/'
fails source_headroom_short_run

# SINK MISMATCH
# Sinks of 1.01, 0.98, 1.03 and 0.96 uA, every pair over its mean
deck mismatch_pairs mismatch
expect mismatch_pairs pair_01_pct 0.005 "3.0151"
expect mismatch_pairs pair_02_pct 0.005 "-1.9608"
expect mismatch_pairs pair_03_pct 0.005 "5.0761"
expect mismatch_pairs pair_12_pct 0.005 "-4.9751"
expect mismatch_pairs pair_13_pct 0.005 "2.0619"
expect mismatch_pairs pair_23_pct 0.005 "7.0352"

# 0.02 uA over a mean of 1.01 uA
deck mismatch_high mismatch --param "current0=1.02u current1=1.00u"
expect mismatch_high sink_pair_pct 0.005 "1.9802"

deck mismatch_low mismatch --param "current0=1.00u current1=1.02u"
expect mismatch_low sink_pair_pct 0.005 "-1.9802"

# SUPPLY SENSITIVITY
# iptat rises 6% over the range, from 0.97 to 1.03 of its value at 1.8 V,
# which is 6 / 0.97 % of its value at 1.62 V.
deck supply_known supply \
  --param "supply0=0.03 supply1=-0.03 supply2=0.01 supply3=-0.02 supply4=0.005 supply5=-0.04 supply6=0.06"
expect supply_known i_change_pct 0.02 "3 3 1 2 0.5 4 6"
expect supply_known ptat_change_pct 0.01 "6.1856"

# iptat falls 6%, from 1.03 to 0.97, which is 6 / 1.03 % of its value at 1.62 V.
deck supply_falling_ptat supply --param "supply5=0.02 supply6=-0.06"
expect supply_falling_ptat i_change_pct 0.02 "0 0 0 0 0 2 6"
expect supply_falling_ptat ptat_change_pct 0.01 "5.8252"

deck supply_short_run supply --edit 's/^\.tran 50n 260u 0 500n$/.tran 50n 200u 0 500n/'
fails supply_short_run

# TEST PIN
deck testpin_copy testpin
expect testpin_copy err_pct 0.3 "0 0 0 0 0 0 0"
expect testpin_copy atest_pd_na 0.05 "0"
expect testpin_copy atest_pd_ptat_na 0.05 "0"
expect testpin_copy done_v 0.02 "1.8"

deck testpin_swapped_select testpin --param "swapped_select=1"
expect testpin_swapped_select err_pct 0.5 "0 100 100 0 0 0 0"

# Per step: test pin 5% high, 3% left on the pin, next output 4% up, 2% low
# against 4% up, 4% low against 2% left, 1% low against iptat 2.5% up, 1.5%
# high against isnk0 3.5% up. The test pin leaks 2.5 nA in the first
# power-down step and 1.5 nA in the second.
deck testpin_errors testpin \
  --param "gain0=1.05 residual1=0.03 moved2=0.04 gain3=0.98 moved3=0.04 gain4=0.96 residual4=0.02" \
  --param "gain5=0.99 moved5=0.025 gain6=1.015 moved6=0.035" \
  --param "test_pd_current=2.5n test_pd_ptat_current=1.5n"
expect testpin_errors err_pct 0.3 "5 3 4 4 4 2.5 3.5"
expect testpin_errors atest_pd_na 0.05 "2.5"
expect testpin_errors atest_pd_ptat_na 0.05 "1.5"

# The larger leak in the second step
deck testpin_ptat_leak testpin --param "test_pd_current=1.2n test_pd_ptat_current=3.4n"
expect testpin_ptat_leak atest_pd_na 0.05 "1.2"
expect testpin_ptat_leak atest_pd_ptat_na 0.05 "3.4"

# iptat's copy at the test pin is 3% low.
deck testpin_ptat_gain testpin --param "gain6=0.97"
expect testpin_ptat_gain err_pct 0.3 "0 0 0 0 0 0 3"

deck testpin_short_run testpin --edit 's/^\.tran 20n 260u 0 200n$/.tran 20n 240u 0 200n/'
fails testpin_short_run

# REFERENCE LOOP
# A gain of 0.5 with a quality of 2 peaks 0.2803 dB above unity at 1 MHz.
deck loop_peaking loop --include bench_loop_cells.spice
expect loop_peaking gain_peak_db 0.01 "0.2803"
expect loop_peaking gain_dc_db 0.01 "-6.0206"

deck loop_flat loop --include bench_loop_cells.spice --param "loop_gain=0.3 loop_q=0.5 loop_f0=1e6"
expect loop_flat gain_peak_db 0.01 "-10.4576"
expect loop_flat gain_dc_db 0.01 "-10.4576"

# PTAT TRIM AND TEMPERATURE
# The stand-in's iptat follows T / R(T), with R(T) from a kit resistor, times
# 1 + ptat_drift (T - 27 C), and ptat_cold (27 C - T) more below 27 C. An
# error in C is the error in current over the slope of that law.

# 1.05 uA at code 32 trims down to 1.05 * 107 / 112 uA at code 27. Code 26
# would be 0.625% low.
deck ptat_trim_down ptat
expect ptat_trim_down untrimmed_ua 0.002 "1.05"
expect ptat_trim_down code 0 "27"
expect ptat_trim_down trim_error_pct 0.005 "0.3125"
expect ptat_trim_down temp_error_c 0.01 "0"
expect ptat_trim_down temp_error_85_c 0.01 "0"

# 0.93 uA trims up to 0.93 * 120 / 112 uA at code 40.
deck ptat_trim_up ptat --param "current6=0.93u"
expect ptat_trim_up untrimmed_ua 0.002 "0.93"
expect ptat_trim_up code 0 "40"
expect ptat_trim_up trim_error_pct 0.005 "0.357143"
expect ptat_trim_up temp_error_c 0.01 "0"

# The search runs at 27 C whatever the corner's temperature.
deck ptat_hot_corner ptat --edit 's/^\.option method=gear$/&\n.temp 85/'
expect ptat_hot_corner untrimmed_ua 0.002 "1.05"
expect ptat_hot_corner code 0 "27"
expect ptat_hot_corner trim_error_pct 0.005 "0.3125"
expect ptat_hot_corner temp_error_c 0.01 "0"

# Past either end of the code range the guess stops at the end, and the
# neighbour beyond it is not tried.
deck ptat_trim_full ptat --param "current6=0.75u"
expect ptat_trim_full code 0 "63"
expect ptat_trim_full trim_error_pct 0.005 "4.241071"

deck ptat_trim_zero ptat --param "current6=1.5u"
expect ptat_trim_zero code 0 "0"
expect ptat_trim_zero trim_error_pct 0.005 "7.142857"

# A step of 0.3 units into code 40 leaves code 43, the guess from 0.91 uA at
# the mid code, 0.63% low, so code 44 (0.18125% high) wins. A step of 1.7
# units leaves code 43 0.50625% high, and code 42 (0.30625% low) wins.
deck ptat_neighbour_up ptat --param "current6=0.91u uneven_code1=40 uneven_step1=0.3"
expect ptat_neighbour_up code 0 "44"
expect ptat_neighbour_up trim_error_pct 0.005 "0.18125"

deck ptat_neighbour_down ptat --param "current6=0.91u uneven_code1=40 uneven_step1=1.7"
expect ptat_neighbour_down code 0 "42"
expect ptat_neighbour_down trim_error_pct 0.005 "0.30625"

# 0.2% per 10 K is 5.331 C high at 85 C and 2.643 C low at -20 C, where the
# law is steeper.
deck ptat_drift_up ptat --param "ptat_drift=2e-4"
expect ptat_drift_up temp_error_c 0.01 "5.3311"
expect ptat_drift_up temp_error_85_c 0.01 "5.3311"

deck ptat_drift_down ptat --param "ptat_drift=-2e-4"
expect ptat_drift_down temp_error_c 0.01 "5.3311"
expect ptat_drift_down temp_error_85_c 0.01 "-5.3311"

# 0.1% per 10 K, and 0.4% per 10 K down below 27 C, is 6.606 C low at -20 C
# and 2.666 C high at 85 C.
deck ptat_cold_end ptat --param "ptat_drift=1e-4 ptat_cold=-4e-4"
expect ptat_cold_end temp_error_c 0.01 "6.6064"
expect ptat_cold_end temp_error_85_c 0.01 "2.6655"

# A dead core at the mid code, at the first code tried by the search and
# above 70 C, and a dead reference
deck ptat_dead_core ptat --param "ea_level=0.2"
fails ptat_dead_core

deck ptat_dead_at_guess ptat --param "dead_code=27"
fails ptat_dead_at_guess

deck ptat_dead_hot ptat --param "dead_above=70"
fails ptat_dead_hot

deck ptat_dead_reference ptat --param "nref_level=0.25"
fails ptat_dead_reference

# PTAT LOOP
# The OTA's 7.2552 uS into 1 pF alone would cross at 1.1547 MHz. Its pole at
# 1.7321 MHz pulls that to 1 MHz, with 90 - atan(1 / 1.7321) degrees left.
deck ptat_loop_60 ptat_loop --include bench_ptat_loop.spice
expect ptat_loop_60 crossover_khz 5 "1000"
expect ptat_loop_60 phase_margin_deg 0.3 "60"
expect ptat_loop_60 ota_low_margin_v 0.001 "0.65"
expect ptat_loop_60 ota_high_margin_v 0.001 "0.25"

# 8.7974 uS into 3 pF alone would cross at 466.72 kHz. With the pole at
# 251.73 kHz it crosses at 300 kHz with 40 degrees.
deck ptat_loop_40 ptat_loop --include bench_ptat_loop.spice \
  --param "ota_gm=8.7974u pptat_c=3p ota_pole=251.73k pptat_level=0.9 ota_low=0.55 ota_high=1.5"
expect ptat_loop_40 crossover_khz 1.5 "300"
expect ptat_loop_40 phase_margin_deg 0.3 "40"
expect ptat_loop_40 ota_low_margin_v 0.001 "0.35"
expect ptat_loop_40 ota_high_margin_v 0.001 "0.6"

# 31.4 nS into 1 pF crosses at 5 kHz, below the sweep.
deck ptat_loop_low_gain ptat_loop --include bench_ptat_loop.spice --param "ota_gm=31.4n"
fails ptat_loop_low_gain

deck ptat_loop_dead_core ptat_loop --include bench_ptat_loop.spice --param "ea_level=0.2"
fails ptat_loop_dead_core

# PTAT TRIM STEPS
# step_ratios CODE=RATIO ...: the 63 steps, each into its code, all 1 but those named
step_ratios() {
  local ratios=() pair
  for (( index = 0; index < 63; index++ )); do
    ratios+=(1)
  done
  for pair in "$@"; do
    ratios[${pair%=*} - 1]=${pair#*=}
  done
  echo "${ratios[*]}"
}

deck steps_even ptat_steps
expect steps_even step_ratio 0.002 "$(step_ratios)"
expect steps_even step_low 0.002 "1"
expect steps_even step_high 0.002 "1"

# Steps of 1.7 and 0.3 units cancel, so the mean step stays one unit.
deck steps_uneven ptat_steps --param "uneven_code1=16 uneven_step1=1.7 uneven_code2=32 uneven_step2=0.3"
expect steps_uneven step_ratio 0.002 "$(step_ratios 16=1.7 32=0.3)"
expect steps_uneven step_low 0.002 "0.3"
expect steps_uneven step_high 0.002 "1.7"

deck steps_uneven_ends ptat_steps --param "uneven_code1=1 uneven_step1=0.3 uneven_code2=63 uneven_step2=1.7"
expect steps_uneven_ends step_ratio 0.002 "$(step_ratios 1=0.3 63=1.7)"
expect steps_uneven_ends step_low 0.002 "0.3"
expect steps_uneven_ends step_high 0.002 "1.7"

deck steps_dead_core ptat_steps --param "dead_code=41"
fails steps_dead_core

# TRIM WRITES
# The stand-in's iptat follows each write with a lag of 5 us. A step of one
# unit into 112 units leaves the 0.1 % band after 5 us ln(1000 / 112), and
# one into 111 units after 5 us ln(1000 / 111), the worse.
deck trim_write_lag trim_write --param "trim_tau=5u"
expect trim_write_lag settle_up_us 0.15 "10.946"
expect trim_write_lag settle_down_us 0.15 "10.991"
expect trim_write_lag settle_us 0.15 "10.991"
expect trim_write_lag glitch_pct 0.01 "0"

# A kick of 2 through a 1 us path puts iptat at the new value plus the step
# times exp(-t / 5u) - 2 exp(-t / 1u), which peaks 0.8 exp(-ln(10) / 4) =
# 0.44987 of a unit beyond the new code at 2.88 us, 0.4053 % of 111 units on
# the way down.
deck trim_write_kick trim_write --param "trim_tau=5u trim_kick=2"
expect trim_write_kick settle_us 0.15 "10.991"
expect trim_write_kick glitch_pct 0.005 "0.4053"

# With a lag of 300 us code 31 does not come back before the run ends.
deck trim_write_slow trim_write --param "trim_tau=300u"
fails trim_write_slow

deck trim_write_no_ptat trim_write --standin bench_bias_no_ptat.spice
fails trim_write_no_ptat

deck trim_write_short_run trim_write --edit 's/^\.tran 10n 300u 0 100n$/.tran 10n 250u 0 100n/'
fails trim_write_short_run

# LOAD GM
# gm.sh runs from a copy of the project root whose top level is a stand-in,
# and the reference deck takes the same pair's gm by a DC difference.
gm_case() {
  local name=$1 temperature=$2 standin=$3
  local dir=$work/$name
  script "$name" "bash steps.sh"

  mkdir -p "$dir/copy/benches/include" "$dir/copy/spice" "$dir/signoff"
  cp "$dir/.spiceinit" "$dir/signoff/"
  cp benches/gm.sp "$dir/copy/benches/"
  cp benches/include/harness.spice "$dir/copy/benches/include/"
  cp "$cases/$standin" "$dir/copy/spice/housekeeping_bias.spice"
  printf '.lib %s tt\n.temp %s\n.param vdd=1.8\n' "$models" "$temperature" > "$dir/header.spice"
  echo ".include $cells" > "$dir/netlist.spice"
  { echo "gm reference"; echo ".lib $models tt"; cat "$cases/bench_gm_reference.spice"; } > "$dir/reference.sp"

  cat > "$dir/steps.sh" <<EOF
set -eo pipefail
export SIGNOFF_DIR='$dir/signoff' SIGNOFF_CORNER=bench SIGNOFF_HEADER='$dir/header.spice'
export SIGNOFF_NETLIST='$dir/netlist.spice' SIGNOFF_DVDD=1.8
(cd copy && bash '$root/benches/gm.sh') | tee gm.txt
ngspice -b reference.sp > reference.log 2>&1
cat gm.txt reference.log | awk -v temperature=$temperature '
  \$2 == "=" { value[\$1] = \$3 }
  END {
    corner = value["reference_gm_" temperature]; typical = value["reference_gm_27"]
    deviation = (corner - typical) / typical * 100
    if (deviation < 0) deviation = -deviation
    printf "gm_against_reference = %.6g\n", value["gm_us"] / (corner * 1e6)
    printf "gm_dev_against_reference = %.6g\n", value["gm_dev_pct"] - deviation
  }'
EOF
}

gm_case gm_same_corner 27 bench_bias.spice
expect gm_same_corner tail_ua 0.002 "1.01"
expect gm_same_corner gm_dev_pct 0.01 "0"
expect gm_same_corner gm_against_reference 0.002 "1"

gm_case gm_hot_corner 85 bench_bias.spice
expect gm_hot_corner tail_ua 0.005 "1.01"
expect gm_hot_corner gm_against_reference 0.002 "1"
expect gm_hot_corner gm_dev_against_reference 0.05 "0"

gm_case gm_missing_port 27 bench_bias_missing_port.spice
fails gm_missing_port

# The header's own control block ends the corner run before gm.sp prints.
gm_case gm_run_stops_early 27 bench_bias.spice
sed -i '1i .control\nquit\n.endc' "$work/gm_run_stops_early/header.spice"
fails gm_run_stops_early

gm_case gm_missing_header 27 bench_bias.spice
rm "$work/gm_missing_header/header.spice"
fails gm_missing_header

gm_case gm_missing_work_folder 27 bench_bias.spice
rm -r "$work/gm_missing_work_folder/signoff"
fails gm_missing_work_folder

# FLOW FIGURES
# flow/run.sh runs a fabricated flow that copies report folders from
# tests/cases into its work folder, so only the reading of the reports is tested.
flow_case() {
  local name=$1 fixtures=""
  shift
  for fixture in "$@"; do
    fixtures+=" $cases/$fixture"
  done
  script "$name" "BENCH_FLOW_FIXTURES='${fixtures# }' FLOW_HOME='$cases/bench_flow_home' FLOW_WORK='$work/$name/flow' '$root/flow/run.sh'"
}

flow_case flow_met bench_flow_met
expect flow_met setup_slack_ns 0 "19.85"
expect flow_met hold_slack_ns 0 "0.21"
expect flow_met route_violations 0 "0"

# The worst hold slack comes first here, and a worse setup slack must not count.
flow_case flow_violated bench_flow_violated
expect flow_violated setup_slack_ns 0 "-0.35"
expect flow_violated hold_slack_ns 0 "-0.08"
expect flow_violated route_violations 0 "3"

flow_case flow_drc_mismatch bench_flow_violated bench_flow_drc_mismatch
fails flow_drc_mismatch

flow_case flow_bad_slack bench_flow_met bench_flow_bad_slack
fails flow_bad_slack

flow_case flow_no_finish_report bench_flow_no_finish
fails flow_no_finish_report

flow_case flow_failed bench_flow_absent
fails flow_failed

# BRANCH CURRENT
# The leaf benches run on behavioural stand-ins from tests/cases/cell_*.spice.
# The stand-in draws twice branch_current. A 2 uA step at 70 us, halfway
# through the window, adds 0.5 uA to 0.8 uA.
deck branch_known branch --include cell_beta_ref.spice
expect branch_known i_branch_ua 0.002 "1"

deck branch_late_step branch --include cell_beta_ref.spice --param "branch_current=0.8u branch_step=2u"
expect branch_late_step i_branch_ua 0.002 "1.3"

deck branch_missing_port branch --include cell_missing_port.spice
fails branch_missing_port

deck branch_short_run branch --include cell_beta_ref.spice --edit 's/^\.tran 20n 80u$/.tran 20n 70u/'
fails branch_short_run

# SINK SPREAD
# (1.03 - 0.96) / 0.995 and (1.04 - 0.97) / 1.0
deck spread_known spread --include cell_sink_bank.spice --param "ratio0=1.01 ratio1=0.98 ratio2=1.03 ratio3=0.96"
expect spread_known spread_pct 0.005 "7.0352"

deck spread_reversed spread --include cell_sink_bank.spice --param "ratio0=0.97 ratio1=0.99 ratio2=1.00 ratio3=1.04"
expect spread_reversed spread_pct 0.005 "7"

deck spread_missing_port spread --include cell_missing_port.spice
fails spread_missing_port

deck spread_short_run spread --include cell_sink_bank.spice --edit 's/^\.tran 20n 60u$/.tran 20n 50u/'
fails spread_short_run

# CASCODE MARGIN
# The kit copies are replaced by behavioural sources of known I-V. The sink's
# main pair drain sits at ncas - 0.4 V, less 0.2 of the output's fall from
# 0.9 V. The knee copies follow i = i0 * (1 + k * v) * (1 - exp(-v / vt)),
# whose 2% knee is vt * ln(50) (97.80 mV and 117.36 mV here).
margin_copies=(
  --edit '/^xsink_b /d'
  --edit '/^xknee_b /d'
  --edit 's|^xsink_a .*|bsink_a sink_drain 0 v = v(ncas) - 0.4 - 0.2 * (0.9 - v(sink_out))|'
  --edit 's|^xsink_cascode .*|bsink_cascode sink_out sink_drain i = 1u * (1 + pwl(v(sink_out), 0.25, sink_low, 0.575, sink_mid, 0.9, 0))|'
  --edit 's|^xknee_a .*|bknee_a knee_n_drain 0 i = 1u * (1 + 0.1 * v(knee_n_drain)) * (1 - exp(-v(knee_n_drain) / 0.025))|'
  --edit 's|^xknee_p .*|bknee_p avdd_knee knee_p_drain i = 2u * (1 + 0.05 * v(avdd_knee, knee_p_drain)) * (1 - exp(-v(avdd_knee, knee_p_drain) / 0.03))|'
)

# 2% up at mid-range, 3% down at 0.25 V. Margins are 200 - 97.80 mV and
# 1.8 - 1.35 V less 117.36 mV.
deck margin_falls margin --include cell_cascode_bias.spice "${margin_copies[@]}" --param "sink_mid=0.02 sink_low=-0.03"
expect margin_falls sink_change_pct 0.01 "3"
expect margin_falls knee_margin_mv 0.1 "102.2 332.64"

# 1% down at mid-range, 4% up at 0.25 V, with ncas and df 50 mV higher
deck margin_rises margin --include cell_cascode_bias.spice "${margin_copies[@]}" --param "sink_mid=-0.01 sink_low=0.04 ncas_level=0.78 df_level=1.4"
expect margin_rises sink_change_pct 0.01 "4"
expect margin_rises knee_margin_mv 0.1 "152.2 282.64"

deck margin_missing_port margin --include cell_missing_port.spice "${margin_copies[@]}"
fails margin_missing_port

deck margin_short_run margin --include cell_cascode_bias.spice "${margin_copies[@]}" \
  --edit 's/^\.tran 20n 70u$/.tran 20n 55u/'
fails margin_short_run

# START-UP KICK
# nref rises at 0.574 V/us from 32 us. The kick of 5 uA is the sum of its
# five lines whatever the split, without the 1.5 uA on pcas_t, and falls
# below 1% at 0.99 * 0.287 V, at 0.495 us. A hump of 0.2 at 0.8 us, 0.1 us
# wide, falls below 1% at 0.8 + 0.95 * 0.1 us. The late hump's split puts
# most of the kick on the followers.
deck kick_known kick --include cell_startup.spice
expect kick_known kick_ua 0.002 "5"
expect kick_known release_us 0.005 "0.495"

deck kick_late_hump kick --include cell_startup.spice \
  --param "hump=0.2 kick_current=3u pref_share=0.1 pcas_share=0 nref_share=0.5"
expect kick_late_hump kick_ua 0.002 "3"
expect kick_late_hump release_us 0.005 "0.895"

# A hump that peaks at 0.9% and a fall during the supply ramp must not count.
deck kick_small_hump kick --include cell_startup.spice --param "hump=0.009 ramp_kick=1"
expect kick_small_hump release_us 0.005 "0.495"

deck kick_missing_port kick --include cell_missing_port.spice
fails kick_missing_port

# nref stops at 0.574 V, so the kick stays at 0.426 of its on value.
deck kick_stuck kick --include cell_startup.spice --param "release_level=1"
fails kick_stuck

# The same with a kick during the supply ramp, which falls at about 5 us
deck kick_stuck_ramp_kick kick --include cell_startup.spice --param "release_level=1 ramp_kick=1"
fails kick_stuck_ramp_kick

# PTAT STATE
# ptat_state.sh runs from a copy of the project root whose top level is a
# stand-in with a second state 9 % low, which a sweep from -20 C carries to
# 43 C and an operating point from zero does not find.
state_case() {
  local name=$1
  local dir=$work/$name
  script "$name" "bash steps.sh"

  mkdir -p "$dir/copy/benches/include" "$dir/copy/spice" "$dir/signoff"
  cp benches/ptat_state.sp "$dir/copy/benches/"
  cp benches/include/harness.spice "$dir/copy/benches/include/"
  cp "$cases/bench_ptat_state.spice" "$dir/copy/spice/housekeeping_bias.spice"
  shift
  for param in "$@"; do
    echo ".param $param" >> "$dir/copy/spice/housekeeping_bias.spice"
  done
  printf '.lib %s tt\n.temp -20\n.param vdd=1.8 dvdd=1.8\n' "$models" > "$dir/header.spice"
  echo ".include $cells" > "$dir/netlist.spice"

  cat > "$dir/steps.sh" <<EOF
set -eo pipefail
export SIGNOFF_DIR='$dir/signoff' SIGNOFF_CORNER=bench SIGNOFF_HEADER='$dir/header.spice'
export SIGNOFF_NETLIST='$dir/netlist.spice'
cd copy && bash '$root/benches/ptat_state.sh'
EOF
}

# The sweep's state holds through the transient.
state_case state_stays
expect state_stays swept_ratio 0.002 "0.91"
expect state_stays state_ratio 0.002 "0.91"
expect state_stays fresh_ua 0.002 "1.05"

# The transient leaves the sweep's state for the fresh one.
state_case state_returns "state_release=1"
expect state_returns swept_ratio 0.002 "0.91"
expect state_returns state_ratio 0.002 "1"

state_case state_dead_core "ea_level=0.2"
fails state_dead_core

state_case state_missing_header
rm "$work/state_missing_header/header.spice"
fails state_missing_header
