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
bench element (`benches/coil.spice`).

## 1. Results

RESULTS_TABLE

## 2. Running it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Python 3.11
with the packages in `requirements.txt`, and `signoff`, the sign-off tool that
judges every figure against the locked limits. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list in `signoff/pending`.

Set up and run the main job and the tests on a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests of the measurement code and then
`signoff run signoff/daylink.toml`. While designing, one bench at one corner
runs with `make sim BENCH=prbs CORNER=tt_1v20_27C`, and the design runs of
section 3 are make targets.

## 3. Layout of the project

The table below lists the folders.

| Folder      | Contents |
|-------------|----------|
| `cells/`    | One SPICE subcircuit a block, and the top level `daylink.spice` |
| `benches/`  | Sign-off decks and the outside coil |
| `daylink/`  | Stimulus, error checker, measurements, trim searches and command benches |
| `design/`   | Design decks and their recorded results |
| `signoff/`  | Sign-off configuration, locked limits and the pending list |
| `tests/`    | Unit tests, cases and planted faults |
| `doc/`      | Design review table and design notes |
