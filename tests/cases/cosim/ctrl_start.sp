datring_ctrl through d_cosim from reset to its first band count

* Reference at 250 MHz, feedback steady at 312.5 MHz and 0.7 ns off the reference edges, so that
* no two edges meet and the first 32-cycle count reads 40. Reset is released 1 ns after a reference
* edge. reg_addr is held at 7 (count).
vref clk_ref_a 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vfb clk_fb_a 0 pulse(0 0.7 0.7n 20p 20p 1.58n 3.2n)
vrst rst_n_a 0 pwl(0 0 21n 0 21.02n 0.7)
vhigh high_a 0 0.7
vlow low_a 0 0

.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model controller d_cosim(simulation="./datring_ctrl_cosim.so" delay=1p)

abridge_in [rst_n_a clk_ref_a clk_fb_a high_a low_a] [rst_n clk_ref clk_fb high low] to_digital

* in = rst_n clk_ref clk_fb slip reg_we reg_addr[3:0] reg_wdata[7:0]
actrl [rst_n clk_ref clk_fb low low low high high high low low low low low low low low]
+ [b3 b2 b1 b0 bb3 bb2 bb1 bb0 t4 t3 t2 t1 t0 n1 n0 pd cp_en preset locked cal_fail
+  r7 r6 r5 r4 r3 r2 r1 r0] controller

abridge_out [b3 b2 b1 b0 bb3 bb2 bb1 bb0 pd cp_en preset locked cal_fail r7 r6 r5 r4 r3 r2 r1 r0]
+ [b3_a b2_a b1_a b0_a bb3_a bb2_a bb1_a bb0_a pd_a cp_en_a preset_a locked_a cal_fail_a
+  r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a] to_analog

.control
tran 20p 860n 0 20p uic
meas tran pd_reset find v(pd_a) at=10n
meas tran pd_fall when v(pd_a)=0.35 fall=1
meas tran preset_start find v(preset_a) at=100n
meas tran cp_en_start find v(cp_en_a) at=100n
meas tran b3_start find v(b3_a) at=270n
meas tran b2_start find v(b2_a) at=270n
meas tran b1_start find v(b1_a) at=270n
meas tran b0_start find v(b0_a) at=270n
meas tran bb3_start find v(bb3_a) at=270n
meas tran bb2_start find v(bb2_a) at=270n
meas tran bb1_start find v(bb1_a) at=270n
meas tran bb0_start find v(bb0_a) at=270n
meas tran b3_fall when v(b3_a)=0.35 fall=1
meas tran b2_rise when v(b2_a)=0.35 rise=1
meas tran b1_counted find v(b1_a) at=846n
meas tran b0_counted find v(b0_a) at=846n
meas tran preset_counted find v(preset_a) at=846n
meas tran cp_en_counted find v(cp_en_a) at=846n
meas tran r7_counted find v(r7_a) at=846n
meas tran r6_counted find v(r6_a) at=846n
meas tran r5_counted find v(r5_a) at=846n
meas tran r4_counted find v(r4_a) at=846n
meas tran r3_counted find v(r3_a) at=846n
meas tran r2_counted find v(r2_a) at=846n
meas tran r1_counted find v(r1_a) at=846n
meas tran r0_counted find v(r0_a) at=846n
echo "datring_run_complete"
.endc
.end
