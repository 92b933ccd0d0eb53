# ALSIB

ALSIB is a negative gate-bias generator for the antenna switch of a 2.4 GHz radio, built as a hard macro on SKY130. It holds VBB at -1.000 V under a 20 uA load into 100 pF, from 1.62 to 1.98 V and -40 to 85 C, and is trimmed in production. A two-phase cross-coupled hybrid charge pump with an auxiliary pump, after "High Speed Back-Bias Voltage (VBB) Generator with Improved Pumping Current" (Section 3), pulls charge out of VBB at 50 MHz. A res_high_po divider from the 1.2 V reference to VBB, a 5-bit tap selector and a StrongARM comparator with PMOS inputs decide on every clock whether the next period pumps, and sky130_fd_sc_hd cells pass exactly one pump period through a clock gate for each decision.

```
 VREF 1.2 V ─┬──────────────────────────────────────────────┐
             │ alsib_divider (res_high_po, 32 taps)         │
             ├── T[31:0] ──> alsib_tapsel <── TRIM[4:0]      │
             │               SENSE │ │ SENSE_REF (replica)  │
             │              alsib_comp <── CLK              │
             │                   │ DEC                      │
             │              alsib_ctrl <── CLK, EN ──> CMP  │
             │                   │ GCLK                     │
  VBB <──────┴──────────── alsib_pump (drawn: 6-phase drivers, doubler, core)
```

## 1. Results

The pump is drawn (layout/alsib_pump.tcl), and every bench that holds it simulates its extracted core, with the wiring and well capacitance that Magic extracts. The divider, selector, comparator and regulation logic are simulated from their schematics. Every figure below comes from `signoff run` on signoff/alsib.toml, the run that CI makes, @@RUN@@, unless the row names another run. The source column says whether a figure depends on the extracted core. A dash marks a corner at which the row is not run.

| Row | Limit | Source | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|---|---|
@@TABLE@@

The drawn pump is also judged alone by `signoff run signoff/pump.toml`, which CI runs first: zero DRC errors in KLayout and Magic, an LVS match of 278 devices and the four ports, and the output current of the extracted netlist at ss_m40_1v62 (@@PUMPIOUT@@). The layout is shown below, drawn by doc/plots/plot_layout.py from build/layout/alsib_pump.gds.

![Layout of alsib_pump](doc/plots/alsib_pump_layout.png)

The plot below is drawn by doc/plots/plot_pump.py from the pump bench's run at tt, made on the schematic before the pump was drawn, and is not redrawn yet. VBB is pumped down in 0.42 us, and in regulation every decision to pump passes exactly one GCLK pulse. Each burst starts with a rise of VBB of about 1.4 mV within 12 ns, before the first transfer pulls it down, and that rise sets the least negative point.

![Pump bench at tt](doc/plots/pump_tt.png)

The loop has no linear amplifier. It is a pulse-skipping regulator, so its stability is its limit cycle, which the function, ripple and burst-length rows bound at every corner. The start-up rows show the whole macro starting from supplies ramped from 0 V, and the level from 2.5 to 4 us after the ramp starts. The divider's resistor bodies sit on an n-well tied to VREF, so that a ramp of VREF reaches tap 16 in the ratio of the string.

The rows of the real-number model, of the trim logic's bench around the model and of its OpenROAD flow are not built yet and stand in `signoff/pending`, so the verdict is SIGNOFF OPEN. The pending list also names the two planted faults that wait for the model and the logic bench, and the overshoot of the 1.8 V pump drivers beyond the rails (lv_max_v up to @@LV@@ V at a 1.98 V supply), which no row holds yet.

The time of each bench in CI's run is listed below. Each ngspice run is single-threaded, so its wall time is its CPU time. @@CITIME@@

| Bench | Runs | Each (s) | In all (CPU-min) |
|---|---|---|---|
@@CPU@@

## 2. Set-up

The tools are the ones on this machine's image: xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is a required tool. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The two commands below netlist the schematics, draw the pump and run the whole check that CI runs.

```
make netlist rtl layout
make test
```

## 3. Commands

The make targets are listed below. CORNER is one of tt, ss_m40_1v62 and ff_85_1v98.

| Target | Action |
|---|---|
| `make pump CORNER=ss_m40_1v62` | Whole macro into 100 pF and 20 uA, 4 us of pump-down and regulation |
| `make trim CORNER=tt SEED=7` | The tester's trim procedure on the whole macro, with the search in ngspice through d_cosim. SEED selects another draw of the rows that have samples. |
| `make startup`, `make iout`, `make pwell`, `make pump_alone`, `make offset`, `make divider` | The other benches at one corner |
| `make layout` | Draws alsib_pump into build/layout/alsib_pump.gds |
| `make extract CORNER=tt` | Draws the pump, runs its DRC, LVS and extracted output current through `signoff run signoff/pump.toml`, and then the pump bench on the extracted core at CORNER |
| `make offset-codes CORNER=tt` | Offset at codes 0, 16 and 31 without mismatch, a recorded run outside CI |
| `make crossings`, `make enable-timing`, `make dnw-junction`, `make trim-mismatch` | The other recorded runs outside CI (Section 5) |
| `make sar-unit` | Self-checking Icarus test of the trim search |
| `make unit` | Tests of the project's measurement code and of the trim search |
| `make test` | Netlists, layout, tests, `signoff run signoff/pump.toml` and `signoff run signoff/alsib.toml` |
| `make model`, `make datasheet` | Not built yet; each stops with a message |

## 4. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics (the pump's edited by hand), generated symbols and the scripts that type out the regular ones |
| layout/ | alsib_pump.tcl, the Magic script that draws the pump |
| spice/ | Macro top alsib.spice and the committed trim code |
| benches/ | ngspice decks, their measure includes, the pump bench's measurement script, the off-state command bench and the crossings configuration |
| rtl/ | alsib_trim_sar.sv |
| signoff/ | alsib.toml (whole macro), pump.toml (drawn pump), their locked limits and the pending list |
| tests/ | Unit tests of the measurement code (known-answer decks in tests/cases), of the make arguments and of the generated schematics, the trim search's Icarus test, and the planted faults in tests/faults |
| doc/ | design_review.rst, one note a block under notes/, and the plots with their scripts |

## 5. Recorded runs outside CI

@@RECORDED@@
