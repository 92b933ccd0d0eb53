ALSIB trim bench
* ----------------------------------------------------------------------------
* trim.sp    Tester's trim procedure and release on the whole macro
* ----------------------------------------------------------------------------

.include $ROOT/spice/alsib.spice
.include $ROOT/spice/alsib_trim_procedure.spice

* ============================================================================
* Procedure
* ============================================================================
* The run starts from the operating point of the macro with EN low, the load
* off and no force. The force closes at t_step, and start rises exactly
* t_force_wait later. A search takes at most 96 periods (1.92 us) from the
* edge that samples start, so EN rises 2.0 us after start.

.param t_step    = 1n
.param t_wait    = {t_force_wait}
.param t_reset   = 100n
.param t_start   = {t_step + t_wait}
.param t_read    = {t_start + 1.98u}
.param t_enable  = {t_start + 2.0u}
.param t_load    = {t_enable + 5n}
.param t_release = {t_enable + 10n}
.param t_window  = {t_release + 0.5u}
.param t_stop    = {t_window + 1.5u}

* supplies
vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 0.5
vrefs vref_src 0 {vref}
rref  vref_src vref 100

* clock
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* enable, raised after the search
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd})
ren en_src en 1k

* tester's force through its relay, open at the operating point
vforce force 0 {v_force}
rforce force force_switch {r_force}
sforce force_switch vbb relay 0 bench_switch
vrelay relay 0 pwl(0 0 {t_step} 0 {t_step + 1n} 1 {t_release} 1 {t_release + 1n} 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* output capacitor, and the 20 uA load switched on at release
cload vbb 0 100p
iload 0 vbb pwl(0 0 {t_load} 0 {t_load + 10n} 20u)

* macro
xdut vdd 0 vref clk en trim4 trim3 trim2 trim1 trim0 vbb cmp alsib

* ============================================================================
* Trim search
* ============================================================================

* tester's reset and start
* Reset falls after time 0, because Icarus sees no edge on a reset that is
* low from the start and would leave TRIM unknown until the first clock.
vrst   rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 {t_reset} 0 {t_reset + 1n} {vdd})
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd})

* CMP drives an hd input, as the search's own pin would
xcmp cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* The input bridge has no unknown band, because a clock that passed
* through x would give Icarus two rising edges.
abridge_in [clk rst_src start_src cmp] [clk_d rst_n_d start_d cmp_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* Icarus ports in declaration order, vectors MSB first
asar [clk_d rst_n_d start_d cmp_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d done_d out_of_range_d] trim_sar
.model trim_sar d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/alsib_trim_sar.vvp"] delay=300p

* TRIM pins through the tester's 1 kOhm and 0.5 ns edges
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d] [t4_src t3_src t2_src t1_src t0_src] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=500p t_fall=500p
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* ============================================================================
* Run and figures
* ============================================================================

.tran 0.1n {t_stop}

.save v(vbb) v(code) v(pins)

.include $ROOT/benches/trim_measure.inc

* wait as simulated, so a changed procedure shows in the figures
.meas tran force_wait_us param='(t_start - t_step)*1e6'

.end
