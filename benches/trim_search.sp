ALSIB trim search on the sense path
* ----------------------------------------------------------------------------
* trim_search.sp    Tester's force, wait and search without the pump
* ----------------------------------------------------------------------------

.include $ROOT/spice/alsib_trim_procedure.spice

* ============================================================================
* Procedure
* ============================================================================
* VBB starts from v_idle, its level with EN low, and the force steps on at
* t_step. The clock is placed so that the rising edge which samples start
* falls exactly t_force_wait after the step.

.param v_idle  = 0
.param t_step  = 1n
.param t_begin = {t_step + t_force_wait}
.param t_clock = {t_begin - 20n*floor(t_begin/20n)}
.param t_read  = {t_begin + 97*20n}
.param t_stop  = {t_read + 5n}

* supplies
vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 0.5
vrefs vref_src 0 {vref}
rref  vref_src vref 100

* clock
vclk  clk_src 0 pulse(0 {vdd} {t_clock} 100p 100p 9.9n 20n)
xclk  clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* sense path: the macro top without its pump, which benches/trim_mismatch.py
* writes as alsib_sense ahead of this deck
xdut vdd 0 vref clk en trim4 trim3 trim2 trim1 trim0 vbb cmp alsib_sense

* pump disabled
ren en 0 1k

* force through its series resistance, stepped on after time 0
vforce force 0 {v_force}
rforce force force_switch {r_force}
sforce force_switch vbb step 0 bench_switch
vstep  step 0 pwl(0 0 {t_step} 0 {t_step + 0.1n} 1)
.model bench_switch sw vt=0.5 vh=0.1 ron=1m roff=1e13

* output capacitor, load off
cload vbb 0 100p

* ============================================================================
* Trim search
* ============================================================================

* reset, then start half a period before the edge that samples it
vrst   rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 100n 0 101n {vdd})
vstart start_src 0 pwl(0 0 {t_begin - 10n} 0 {t_begin - 9.9n} {vdd})

xcmp cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

abridge_in [clk rst_src start_src cmp] [clk_d rst_n_d start_d cmp_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

asar [clk_d rst_n_d start_d cmp_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d done_d out_of_range_d] trim_sar
.model trim_sar d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/alsib_trim_sar.vvp"] delay=300p

abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d out_of_range_d] [t4_src t3_src t2_src t1_src t0_src range] logic_out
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

.ic v(vbb)={v_idle}

.tran 0.1n {t_stop}

.save v(vbb) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(range) v(code) v(pins)

* A pin between the rails (an unknown output) gives no code, so the
* division fails rather than reading the pin as 0.
bcode code 0 v = 16*(v(trim4) > {0.5*vdd}) + 8*(v(trim3) > {0.5*vdd})
+ + 4*(v(trim2) > {0.5*vdd}) + 2*(v(trim1) > {0.5*vdd}) + (v(trim0) > {0.5*vdd})
bpins pins 0 v = (abs(v(trim4) - {0.5*vdd}) > {0.3*vdd}) * (abs(v(trim3) - {0.5*vdd}) > {0.3*vdd})
+ * (abs(v(trim2) - {0.5*vdd}) > {0.3*vdd}) * (abs(v(trim1) - {0.5*vdd}) > {0.3*vdd})
+ * (abs(v(trim0) - {0.5*vdd}) > {0.3*vdd})

.meas tran code_read    find v(code) at={t_read}
.meas tran pins_valid   find v(pins) at={t_read}
.meas tran code         param='code_read/pins_valid'
.meas tran range_read   find v(range) at={t_read}
.meas tran vbb_start_v  find v(vbb) at={t_step}
.meas tran vbb_search_v find v(vbb) at={t_begin}

* Without the quit, batch mode runs the transient a second time.
.control
run
quit
.endc

.end
