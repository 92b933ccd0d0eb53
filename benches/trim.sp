ALSIB trim bench
* ----------------------------------------------------------------------------
* trim.sp    Tester's trim search and release on the whole macro
* ----------------------------------------------------------------------------

.include $ROOT/spice/alsib.spice

* ============================================================================
* Procedure
* ============================================================================
* Rising clock edges fall at 10 ns + k x 20 ns. Start is sampled at 770 ns,
* so the search is done by 2.37 us, or by 2.69 us when it has to check
* code 0, and the release follows at 2.815 us.

.param t_reset   = 100n
.param t_start   = 760n
.param t_enable  = 2.815u
.param t_load    = 2.820u
.param t_release = 2.825u
.param t_read    = 2.800u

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

* force of -1.000 V through 1 kOhm
* The force is on from the operating point, as on a tester that holds it
* for at least 15 us. A 1 V step leaves the divider's taps about 5 mV off
* after 1 us, decaying over some 5 us, so a search that starts 0.7 us
* after the step finds a code that is too low.
vforce force 0 -1.000
rforce force force_switch 1k
sforce force_switch vbb release 0 bench_switch
vrel   release 0 pwl(0 1 {t_release} 1 {t_release + 1n} 0)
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

.tran 0.1n 5u

.save v(vbb) v(code) v(pins)

.include $ROOT/benches/trim_measure.inc

.end
