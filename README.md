# DAYLINK

DAYLINK is an open hard macro for IHP SG13G2 that demodulates BPSK. It recovers
1.6 Gb/s data from a 3.285 GHz carrier without an ADC. A three-stage CML
limiter squares the band-limited input, and an LC oscillator at the carrier
frequency clocks a half-rate linear phase detector (after Savoj and Razavi).
The detector samples the limited input on both clock edges, and its ERR and
REF pulses drive a charge pump into an on-chip series-RC loop filter that
fine-tunes the oscillator. In lock the clock edges sit midway between input
transitions, and the sampler output, with the bits of one edge inverted, is
the recovered data. A 4-bit coarse band and a 3-bit trim of the ERR discharger
current are set on the tester by the production trim procedure.

The loop does not acquire lock from power-up, nor from below the carrier.
Before data recovery the fine-control net is preset through TEST with VTUNE
at VDD/2, and TEST goes low once the oscillator runs. In the project's runs
on the extracted core this preset led to lock at tt_1v20_27C and
ss_1v14_m40C, and at typical at 1.14 V with the trims taken at 1.20 V. At
typical at 1.26 V, VDD/2 lies below the lock point, and the preset led to
lock or failed depending on the carrier's phase at release. It failed at
ff_1v26_105C, which stands on the pending list.

```
IN_P/N --> limiter --> D ---------------------------+
                                                    v
LC_P/N <--> vco --> ckbuf (VCO or TCLK) --> CK --> pd_core: 4 latches, MUX, 2 XOR, charge pump
             ^  COARSE[3:0]                         |  TRIM[2:0]      |
             |                                      |                 v
             +---- fine varactors <---- VC ---------+---- loop_filter (R, C1, C2)
                                         |          |
                                TEST: testgate to VTUNE   +--> outbuf --> OUT_P/N
```

The circuits are hand-written SPICE on sg13_lv MOS with the kit's cap_cmim and
rsil, one block a file in `cells/`. The coil is outside the macro and is a
bench element (`benches/coil.spice`). The phase-detector core (pd_core: the
four latches, the MUX, both XORs and the charge pump) is drawn by a Magic
Tcl script in `layout/`, and every row that simulates it runs on its
extracted netlist. The other blocks are schematics with estimated wire
loads.

![Layout of pd_core](doc/figures/pd_core_layout.png)

The picture is made by `make layout-png` (`layout/render.py`) from the
layout that `make layout` builds. The core measures 325.5 um by 94.4 um,
and `signoff run signoff/pd_core.toml` prints its area as
`pd_core.area_um2`.

## 1. Results

The table below is the spec table of `signoff run signoff/daylink.toml`
(signoff 1.6c) in the clean-clone `.ci/run` of commit e4cf7d0, whose last line
was `SIGNOFF OPEN`. That `.ci/run` took 18 min 49 s of wall time and 111 min
of user CPU time on 8 cores. The Core column says what each row simulated of
pd_core: its extracted netlist (reduced as in the design notes, section 8.2),
the pump's schematic, or nothing. Every other block is a schematic with
estimated wire loads, which is why signoff words each status "on the
schematic". pump_null and the trim code were run at ten mismatch seeds at
each corner. The loop margin row takes its gains from transistor runs of the
whole macro at -40 C, 27 C and 105 C, and the fine-control net's impedance
from an AC run of the macro at the lock point. The rows that are missed, and
the model row that has no bench yet, stand in `signoff/pending` with their
reasons, together with the design-run budgets that are not met yet. Both
planted circuit faults of the macro were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Core | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Consecutive PRBS7 bits without error at 40 mV input, typical | at least 64 | 90 | bits | tt_1v20_27C vin=0.04 | 90 | 90 | extracted | met |
| Consecutive PRBS7 bits without error at 40 mV input, every corner, extracted core | at least 64 | 7 | bits | ff_1v26_105C vin=0.04 | 7 | 90 | extracted | missed |
| Consecutive PRBS7 bits without error at 15 mV input, typical, extracted core | at least 64 | 16 | bits | tt_1v20_27C vin=0.015 | 16 | 16 | extracted | missed (stretch) |
| Macro power while demodulating | at most 36 | 30.63 | mW | tt_1v20_27C vin=0.04 | 30.63 | 30.63 | extracted | met |
| Net pump current at zero phase error after trim, share of average REF current | at least -3, at most 3 | 2.009 | % | tt_1v20_27C sample 7 | -1.732 | 2.009 | extracted | met |
| Net pump current at zero phase error at the nominal trim code, printed only | no limit | 2.432 | % | tt_1v20_27C sample 1 | -8.968 | 11.78 | extracted | measured (stretch) |
| Margin of 3.285 GHz inside the fine range at -40 and 105 C, coarse code set at 27 C | at least 60 | 139.2 | MHz | ss_1v14_m40C | 139.2 | 157.7 | extracted | met |
| Oscillator start-up: supply ramp to tank amplitude within 10 % of final | at most 10 | 8.4 | ns | ss_1v14_m40C | 6.8 | 8.4 | none | met |
| Loop phase margin, model with detector and oscillator gains from transistor runs | at least 50 | 58.49 | deg | ss_1v14_m40C | 58.49 | 61.85 | extracted | met |
| Model against transistors, average pump current at +-pi/4 phase error | at most 10 |  | % |  |  |  |  | not measured |
| REF sink current with the fine-control net at 0.30 V, share of its value at VDD/2 | at least 80 | 102.79 | % | ff_1v26_105C | 102.79 | 103.45 | pump schematic | met |
| ERR source current with the fine-control net at VDD - 0.30 V, share of its value at VDD/2 | at least 80 | 91.106 | % | ff_1v26_105C | 91.106 | 93.662 | pump schematic | met |
| Detector slope at zero phase error, share of average REF current per ps, 27 C trim code | at least 1 | 0.4668 | %/ps | ff_1v26_105C | 0.4668 | 0.7331 | extracted | missed |
| Net pump current at +pi/4 phase error (clock late), share of average REF current | at least 40 | 4.691 | % | ff_1v26_105C | 4.691 | 12.38 | extracted | missed |
| Net pump current at -pi/4 phase error (clock early), share of average REF current | at most -40 | -25.37 | % | ss_1v14_m40C | -36.73 | -25.37 | extracted | missed |
| Trim code chosen by the production trim | at least 1, at most 6 | 6 | code | ss_1v14_m40C sample 4 | 1 | 6 | extracted | met |

The drawn core's own configuration, `signoff run signoff/pd_core.toml`, ended
with `SIGNOFF PASS` in the same `.ci/run`: KLayout DRC and Magic and netgen
LVS clean, the extraction accepted, the planted missing-contact fault caught
by LVS, and its one row met on the extracted core at ten seeds at each of
the three corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Net pump current of the drawn core at zero phase error after trim, share of average REF current | at least -3, at most 3 | 2.239 | % | ff_1v26_105C sample 4 | -2.001 | 2.239 | met |

The core's area is 30 719 um2 (`pd_core.area_um2`). The pump compliance rows
keep the pump's schematic, because they hold ERR and REF at static CML levels,
which the drawn core's pins cannot set. The datasheet in `doc/` gives these
figures by corner, with the trim codes and an estimate of the whole macro's
area.

## 2. Pins

The macro has the following pins.

| Pin            | Type        | Function |
|----------------|-------------|----------|
| VDD, VSS       | supply      | 1.14 V to 1.26 V, -40 C to 105 C |
| IN_P, IN_N     | analog in   | IF input, 100 ohm differential termination, AC coupled |
| OUT_P, OUT_N   | CML out     | Recovered data |
| LC_P, LC_N     | analog      | Tank nodes, to the outside coil whose centre tap is at VDD |
| IREF           | current in  | 100 uA reference current sunk by the macro |
| COARSE[3:0]    | CMOS in     | Coarse band, a set bit switches its capacitor in, code 0 is the highest band |
| TRIM[2:0]      | CMOS in     | ERR discharger trim, code 4 nominal |
| TEST           | CMOS in     | Connects VTUNE to the fine-control net, and presets the net before data recovery |
| VTUNE          | analog      | Test force and measure of the fine-control net |
| LO_SEL         | CMOS in     | Clocks the detector from TCLK and turns the oscillator tail off |
| TCLK_P, TCLK_N | analog in   | Test clock, 50 ohm per side |

## 3. Production trim

The trim runs on the tester at 27 C and 1.20 V. With TEST high
and VTUNE forced to VDD/2, the oscillator frequency is read for coarse codes
chosen by bisection, and the code nearest 3.285 GHz is kept. With LO_SEL high
the oscillator is off, and a steady 3.285 GHz carrier drives IN while the same
tone drives TCLK. The TCLK delay is swept until OUT stops being steadily high
and until it becomes steadily low, the midpoint of that window is the
decision flip, and zero phase error lies a quarter LO period later. At that
phase the trim code whose VTUNE current is nearest zero is kept, found by
bisection from code 4. The benches `daylink/oscillator.py` and
`daylink/pump_null.py` carry out these steps on the macro's pins, and the
DAYLINK production trim in `doc/` gives them as a tester runs them, with the
limits of each step. The
simulated tester keeps one netlist for every run of a sample, so the sample's
mismatch draw holds, and moves the TCLK delay and the TRIM pins by PWL
sources. A sample takes six or seven runs and 63 s to 99 s of CPU at
ss_1v14_m40C on the extracted core. `daylink/pd_curve.py` measures the detector characteristic on
the same pins with the code trimmed at 27 C. The sign-off benches run these
steps at the corner's own supply, not at 1.20 V: `prbs`, `tuning`,
`loop_margin` and `pd_curve` take the codes at 27 C with the corner's
process and supply, and `pump_null` trims at the corner's own temperature
and supply.

## 4. Running it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Python 3.11
with the packages in `requirements.txt`, and `signoff`, the sign-off tool that
judges every figure against the locked limits. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list in `signoff/pending`, which CI prints.

Set up and run the main job and the tests on a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests of the measurement code, builds the core's
layout into `build/layout/` (`make layout`), extracts it and reduces the
extracted netlist for simulation (`make extract`, design notes, section 8.2),
and runs `signoff run` on both configurations: `signoff/daylink.toml` for the
macro and `signoff/pd_core.toml` for the drawn core, whose own run checks
DRC, LVS and extraction, its `pd_null` row and the planted missing-contact
fault. The macro's configuration carries two planted circuit faults, an
oscillator tail mirror at a quarter of its ratio and a loop-filter resistor
drawn a tenth of its length. Magic, netgen and KLayout are needed besides ngspice.
While designing, one bench at one corner runs with
`make sim BENCH=prbs CORNER=tt_1v20_27C`. The design runs below are make
targets outside CI. Each records its figures, failures included, in
`design/results/`. The runs that simulate pd_core whole take its reduced
extraction (`--extracted` of `daylink/spice.py` and of the command benches),
and the block decks take the schematics with the wire estimates of
`design/core_wires.sp`. Runs recorded before the core was rebuilt say so in
the design notes.

| Target        | What it shows |
|---------------|---------------|
| `closed-loop` | Lock to a steady carrier 20 MHz off, final phase error at the core pins |
| `latch`       | Latch delays, their difference, gate swings, each fast node's 10-90 % edge, and the pulse fractions of X, Y and ERR, at both temperature ends |
| `pd-phase`    | Net pump current as a share of REF, ERR and REF duty, X and ERR range for a steady carrier stepped in 19 ps steps |
| `headroom`    | Saturation margin of every tail and mirror, with the other temperature end of ss and ff |
| `testgate`    | Hold error of the test gate at plus and minus the pump current, and its off capacitance |
| `pump-dc`     | Pump currents and null over the fine-control range, replica amplifier loop gain, the pump's admittance on the fine-control net and its sink gate's low-pass |
| `limiter`     | Limiter gain, bandwidth and swing |
| `outbuf`      | Output swing into 100 fF |
| `vco-tune`    | Coarse span and step, fine range and gain |
| `null-drift`  | Pump null with the 27 C trim code at -40 C and 105 C over the fine-control range, and the static phase error it implies |
| `acquisition` | Whole macro preset 85 MHz above and below the carrier, time to 64 error-free bits (budget 16 ns after release) |
| `xor-compare` | The XOR forms side by side, ERR's crest and duty at the pump pins |
| `loop-plan`   | Loop phase margin and crossover with python-control, from a detector slope and the recorded K_VCO and REF current |
| `pin-levels`  | D and CK levels at the core pins in the macro on the tester, for the tables of `daylink/pd_null.py` |
| `ck-level`    | Clock high level, swing and the loads' top node at -40 C, 27 C and 105 C, on the drawn core's clock pins |
| `area`        | The macro's area, estimated block by block at the drawn core's density |
| `figures`     | The datasheet's plots, from the run folders of the last `signoff run` of the macro |
| `cell-caps`   | Each block cell extracted alone, its fast pins' wiring against the in-cell budgets |
| `crossed`     | Each block's shortest bench at the crossed corners, prbs at ss 105 C and ff -40 C and at the supply ends |

`make extract` also prints each fast node's wiring in the drawn core beside
its budget.

## 5. Layout of the project

The table below lists the folders.

| Folder      | Contents |
|-------------|----------|
| `cells/`    | One SPICE subcircuit a block, and the top level `daylink.spice` |
| `benches/`  | Sign-off decks and the outside coil |
| `daylink/`  | Stimulus, error checker, measurements, trim searches and command benches |
| `design/`   | Design decks and their recorded results |
| `layout/`   | Magic Tcl scripts of the drawn core, its extraction reducer and picture renderer |
| `signoff/`  | Sign-off configurations, locked limits and the pending list |
| `tests/`    | Unit tests, cases and planted faults |
| `doc/`      | Datasheet, production trim on the tester, design notes and design review table |
