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
  VBB <──────┴──────────── alsib_pump (6-phase drivers + core)
```

## 1. Results

RESULTS_TABLE

## 2. Set-up

The tools are the ones on this machine's image: xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is a required tool. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The two commands below netlist the schematics and run the whole check that CI runs.

```
make netlist rtl
make test
```

## 3. Commands

The make targets are listed below. CORNER is one of tt, ss_m40_1v62 and ff_85_1v98.

| Target | Action |
|---|---|
| `make pump CORNER=ss_m40_1v62` | Whole macro into 100 pF and 20 uA, 4 us of pump-down and regulation |
| `make trim CORNER=tt SEED=7` | The tester's trim procedure on the whole macro, with the search in ngspice through d_cosim |
| `make startup`, `make iout`, `make offset`, `make divider` | The other benches at one corner |
| `make offset-codes CORNER=tt` | Offset at codes 0, 16 and 31 without mismatch, a recorded run outside CI |
| `make sar-unit` | Self-checking Icarus test of the trim search |
| `make unit` | Tests of the project's measurement code and of the trim search |
| `make test` | Netlists, tests and `signoff run signoff/alsib.toml` |
| `make extract`, `make model`, `make datasheet` | Not built yet; each stops with a message |

## 4. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics, generated symbols and the scripts that type out the regular ones |
| spice/ | Macro top alsib.spice and the committed trim code |
| benches/ | ngspice decks and the pump bench's measurement script |
| rtl/ | alsib_trim_sar.sv |
| signoff/ | alsib.toml, the locked limits alsib.limits.toml and the pending list |
| tests/ | Unit tests of the measurement code, the trim search's Icarus test |
| doc/ | design_review.rst and one note a block under notes/ |
