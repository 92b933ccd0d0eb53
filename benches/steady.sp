ALSIB steady bench
* ----------------------------------------------------------------------------
* steady.sp    Whole macro regulating from its settled operating point
* ----------------------------------------------------------------------------

.include $ROOT/spice/alsib.spice
.include $ROOT/spice/alsib_trim_code.spice

* ============================================================================
* Start and window
* ============================================================================
* VBB is held at v_start while the operating point is found and released at
* time 0, so the divider's taps start at their DC values. A start within
* 30 mV of the trip leaves the taps about 0.3 mV off, because they miss only
* about 1% of a change of VBB at first.

.param v_start   = -1.000
.param t_enable  = 5n
.param t_settle  = 0.2u
.param t_window  = 2u
.param t_stop    = {t_enable + t_settle + t_window + 5n}

* supplies
vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 0.5
vrefs vref_src 0 {vref}
rref  vref_src vref 100

* clock
vclk  clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xclk  clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* macro
* The macro comes right after the clock buffer, as in the trim mismatch
* bench's search deck, so a seed draws the same mismatch for the sense path
* in both decks.
xdut vdd 0 vref clk en trim4 trim3 trim2 trim1 trim0 vbb cmp alsib

* enable, 5 ns after a rising clock edge
ven   en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
xen   en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* code on the pins
vt4 t4_src 0 'vdd*(floor(trim_code/16) - 2*floor(trim_code/32))'
vt3 t3_src 0 'vdd*(floor(trim_code/8)  - 2*floor(trim_code/16))'
vt2 t2_src 0 'vdd*(floor(trim_code/4)  - 2*floor(trim_code/8))'
vt1 t1_src 0 'vdd*(floor(trim_code/2)  - 2*floor(trim_code/4))'
vt0 t0_src 0 'vdd*(trim_code           - 2*floor(trim_code/2))'
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* load
cload vbb 0 100p
iload 0 vbb 20u
xcmp  cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

.ic v(vbb)={v_start}

.tran 0.1n {t_stop}

.save v(vbb) v(xdut.gclk) v(en)

.meas tran trim_code param='trim_code'

* Without the quit, batch mode runs the transient a second time.
.control
set wr_singlescale
set wr_vecnames
run
wrdata steady.dat v(vbb) v(xdut.gclk) v(en)
quit
.endc

.end
