# ALDEP

ALDEP is the read data path of a multidrop DRAM interface at 12.8 Gb/s per
pin on the ASAP7 0.7 V FinFET kit. The memory device serialises each byte
lane 8:1 and drives the bus with an open-drain current-mode pull-down whose
self-timed, pad-sensing emphasis legs boost every edge. The controller
samples the pad with two strobe-clocked StrongARM slicers against a
per-slicer VREF and deserialises to 16-bit words.

## 1. Block diagram

The lane below is simulated whole, on transistors, by the lane bench. Only
the bus, the bench clocks and the data and strobe sources are the bench's.

    DEVICE                                   BUS (bench)              CONTROLLER
    d0..d7 1.6 Gb/s                                                   q0..q7 1.6 Gb/s, rck
        |                                                                   ^
    ser8: clk_buf x3, ser_mux2 x6, ser_mux2_hr                       des: div2 x2, des_1to2 x6
        | 12.8 Gb/s                                                    ^           ^
    drv: predriver -> drv_main --+-- dq_tx ==[40 ohm, 4 loads]== dq_rx -> slicer e  slicer o
         emph_leg_dn/up ---------+     |                           |      ^ vref_e  ^ vref_o
         dev_ref, pad_esd        40 ohm to VDDQ                    |      vref_dac (ladder, 2 mux)
                                                                   |      clk_e     clk_o
    dqs/dqsb bench sources ==[strobe bus]==> strobe_rx -> strobe_dly (7 b, ld) -> clk_dist

## 2. Results

Each figure below comes from the schematic (pre-layout transistors with
estimated wire loads) and names the bench that made it. All come from one
`signoff run signoff/aldep.toml` made by `.ci/run` on a clean clone of the
revision that added the lane's reference start-up; it ended SIGNOFF OPEN
after 43 minutes of benches on 8 cores. The model, the logic and the flow
are not built yet, so no figure comes from them. The lane carried 176 bits
of PRBS7 through ngspice at each corner and compared 152 of them after
start-up; a short run proves no low error rate.

| row (limit)                         | bench    | tt     | ss     | ff     |
|-------------------------------------|----------|--------|--------|--------|
| PRBS7 bit errors (0) | lane | 0 | 0 | 0 |
| bits compared (>= 127) | lane | 152 | 152 | 152 |
| slicer-input eye height (>= 75 mV at ss) | lane | 223.4 mV | 161.3 mV | 259.2 mV |
| slicer-input eye width (>= 0.40 UI at ss) | lane | 0.875 UI | 0.781 UI | 0.906 UI |
| sampling offset from eye centre | lane | 12.8 ps | 1.3 ps | -2.4 ps |
| energy per bit (stretch, <= 1.0 pJ) | lane | 0.297 pJ | 0.248 pJ | 0.354 pJ |
| codes found: swing / vref / delay | lane | 56 / 43 / 94 | 102 / 43 / 40 | 26 / 46 / 76 |
| emphasis gain, legs on over off (>= 25%, tt) | emphasis | 89.7% |  |  |
| swing after calibration (230 to 270 mV) | driver | 249.2 mV | 234.5 mV | 264.6 mV |
| largest strobe delay step (<= 4 ps) | strobe   | 1.62 ps | 2.47 ps | 1.54 ps |
| smallest strobe delay step (>= 0)   | strobe   | 0.52 ps | 0.09 ps | 0.43 ps |
| strobe delay range (>= 78 ps)       | strobe   | 136.6 ps | 147.6 ps | 133.5 ps |
| residual slicer offset, worst of 20 seeds (<= 10 mV) | slicer | 2.4 mV | 5.2 mV | 2.2 mV |
| raw slicer offset, worst of 20 seeds (reported) | slicer | 59.1 mV | 59.1 mV | 59.1 mV |

The strobe bench measures every code. Rows not met, and parts not built, are listed in `signoff/pending`, which CI
prints. doc/datasheet.rst holds the block figures.

![Eye at dq_rx, tt, emphasis legs on and off](doc/figures/eye_legs_tt.png)

![Bus insertion loss](doc/figures/channel_loss.png)

## 3. Tools

The project needs ngspice 45 with OSDI, Python 3.11 with numpy, scipy,
matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
machine's sign-off command (`signoff help`). `signoff run
signoff/aldep.toml` judges every row of the locked limits. Only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`.

## 4. Use

    make lane     # the typical lane on transistors, printed
    make test     # every test: unit tests, then the whole sign-off run

`make bench BENCH=driver CORNER=ss` runs one bench at one corner. CI runs
`.ci/run`, which installs what the project uses and calls `make test`.

## 5. Repository

| folder    | holds                                                           |
|-----------|-----------------------------------------------------------------|
| cells/    | one SPICE subcircuit per block, leaves and parents              |
| benches/  | ngspice decks, the bus model and the bench scripts              |
| model/    | the aldep Python package: measurements, codes, stimulus         |
| tests/    | pytest tests of the measurements and bench scripts              |
| signoff/  | aldep.toml, the locked aldep.limits.toml, pending               |
| doc/      | datasheet, design review, design notes, figures                 |
