Sequencer co-simulation smoke test, tt, dvdd = 1.8 V

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/sequencer.spice

.param dvdd = 1.8
.temp 27

* SUPPLIES
vdvdd dvdd 0 {dvdd}
vdvss dvss 0 0

* TESTER
* test_en rises at 50 ns, then eleven strobes with rising edges at 100 ns to
* 1100 ns. The last one follows done and must change nothing.
vtest_en test_en_src 0 pwl (0 0 50n 0 51n {dvdd})
rtest_en test_en_src test_en 1k
vstrobe strobe_src 0 pulse (0 {dvdd} 100n 1n 1n 49n 100n 11)
rstrobe strobe_src strobe 1k

* SEQUENCER
xdut dvdd dvss strobe test_en tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tpd done sequencer_dut

* LOADS
ctsel0 tsel0 0 10f
ctsel1 tsel1 0 10f
ctsel2 tsel2 0 10f
ctsel3 tsel3 0 10f
ctsel4 tsel4 0 10f
ctsel5 tsel5 0 10f
ctsel6 tsel6 0 10f
ctpd   tpd   0 10f
cdone  done  0 10f

.control
tran 0.1n 1200n

* LEVELS AFTER EACH STROBE
* Step 0 is read before strobe 1, the others 40 ns after their rising edge.
let step = 0
while step <= 11
  let when = 90n + step * 100n
  if step > 0
    let when = step * 100n + 40n
  end
  set at = "$&when"
  meas tran tsel0_v find v(tsel0) at=$at
  meas tran tsel1_v find v(tsel1) at=$at
  meas tran tsel2_v find v(tsel2) at=$at
  meas tran tsel3_v find v(tsel3) at=$at
  meas tran tsel4_v find v(tsel4) at=$at
  meas tran tsel5_v find v(tsel5) at=$at
  meas tran tsel6_v find v(tsel6) at=$at
  meas tran tpd_v   find v(tpd)   at=$at
  meas tran done_v  find v(done)  at=$at
  echo "level step=$&step tsel0=$&tsel0_v tsel1=$&tsel1_v tsel2=$&tsel2_v tsel3=$&tsel3_v tsel4=$&tsel4_v tsel5=$&tsel5_v tsel6=$&tsel6_v tpd=$&tpd_v done=$&done_v"
  let step = step + 1
end
quit
.endc

.end
