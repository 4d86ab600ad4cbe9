# ALDEP

ALDEP is the read data path of a multidrop DRAM interface at 12.8 Gb/s per
pin on the ASAP7 0.7 V FinFET kit. The memory device serialises each byte
lane 8:1 and drives the bus with an open-drain current-mode pull-down whose
self-timed, pad-sensing emphasis legs boost every edge. The controller
samples the pad with two strobe-clocked StrongARM slicers against a
per-slicer VREF and deserialises to 16-bit words. The swing is calibrated
against a bench resistor through a replica and a swapped comparator, and
the controller's logic trains each slicer's VREF and the strobe delay and
retracks them while user data runs.

Every row of the specification is measured in CI, the routed logic tops'
flow rows included. The rows that are not met, and the budgets over their
plan, stand in `signoff/pending` with their figures (section 2).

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

    calibration: drv_replica --zq-- Rcal to VDDQ, cal_cmp against dev_ref's 0.643 VDDQ tap
    logic (rtl/): dev_top (ser16to8, prbs_gen, swing_cal) and ctl_top (des8to16, prbs_check,
                  eye_train, train_seq, regs), joined by a sideband; trained on the lane model

## 2. Results

The figures below come from one `signoff run signoff/aldep.toml`, made by
`.ci/run` on a clean clone of the revision whose commit begins "Flow rows
measured on ctl_top" (the CI run of the routed controller); it ended
SIGNOFF OPEN with all four faults caught. Every figure of the table except
the flow rows is the same as in the two CI runs before it, of the
revisions whose commits begin "Leg-tap fault patch remade" and "Flow
benches first". Figures marked schematic come
from pre-layout transistors with estimated wire loads; figures marked model
come from the lane model, whose parameters the model and lane benches take
from block simulations at the same corner, the slicer's noise included, at
1e-12 with 3 mV rms noise and 0.8 ps rms jitter assumed. At each corner the
lane bench repeats the model's characterisation and the logic's training on
it, then carries 166 bits of PRBS7 through ngspice from the lane's own
operating point on the codes that the logic found and compares 137 to 141
of them after start-up; a short run proves no low error rate. Its even
slicer carries the slicer bench's worst mismatch seed (raw offset
-59.07 mV) and its odd slicer the same shifts with opposite signs, each on
its own trained vref code.

| row (limit)                                      | bench, source       | tt        | ss        | ff        |
|--------------------------------------------------|---------------------|-----------|-----------|-----------|
| PRBS7 bit errors (0)                             | lane, schematic     | 0         | 0         | 0         |
| bits compared (>= 127)                           | lane, schematic     | 137       | 137       | 141       |
| slicer-input eye height (>= 75 mV at ss)         | lane, schematic     | 213.4 mV  | 169.8 mV  | 247.7 mV  |
| slicer-input eye width (>= 0.40 UI at ss)        | lane, schematic     | 0.859 UI  | 0.797 UI  | 0.922 UI  |
| sample offset, even / odd (+/-6 ps)              | lane, schematic     | 0.08/0.00 ps | 1.57/1.45 ps | 0.21/0.19 ps |
| sample margin, worst slicer (>= 37.5 mV)         | lane, schematic     | 95.8 mV   | 74.5 mV   | 98.8 mV   |
| vref at the first checked bit less final (+/-1.58 mV) | lane, schematic | -0.35/+0.24 mV | -0.27/+0.23 mV | -18.6/-35.1 mV (missed) |
| training locked (1)                              | lane, model         | 1         | 1         | 1         |
| model's sampling offset less the lane's (+/-3 ps)| lane, model and schematic | -0.04 ps | -1.17 ps | -0.37 ps |
| model against lane eye height, same bits (<= 20%)| lane, model and schematic | 6.7%  | 6.7%      | 4.7%      |
| energy per bit (stretch, <= 1.0 pJ)              | lane, schematic     | 0.277 pJ  | 0.241 pJ  | 0.323 pJ  |
| codes found by the logic: swing / vref e, o / delay | model, model     | 112/63,28/36 | 206/63,27/53 | 52/62,29/77 |
| eye at 1e-12, trained point (>= 100 mV at tt)    | model, model        | 122.5 mV, 0.625 UI | 85.5 mV, 0.484 UI | 170.3 mV, 0.703 UI |
| eye width after drift, 1e-12 (>= 0.20 UI)        | model, model        | 0.500 UI  | 0.406 UI  | 0.594 UI  |
| eye height after drift, 1e-12 (>= 25 mV)         | model, model        | 97.8 mV   | 102.3 mV  | 117.8 mV  |
| retrain time (stretch, <= 2.0 us, missed)        | model, model        | 3.80 us   | 4.57 us   | 3.68 us   |
| logic bench failures (0), lanes checked (>= 8)   | logic, model        | 0, 8 |      |           |
| unknown outputs after reset (0)                  | logic, Icarus       | 0         |           |           |
| emphasis gain, legs on over off (>= 25%, tt)     | emphasis, schematic | 90.9%     |           |           |
| leg trip level less tap, falling / rising (+/-5 mV) | leg, schematic   | 2.0/0.3 mV | 1.6/1.9 mV | 3.1/-3.4 mV |
| swing after calibration, 10 seeds (230 to 270 mV)| driver, schematic   | 249.2-250.1 mV | 235.2-235.8 mV | 264.6-265.9 mV |
| largest strobe delay step (<= 4 ps)              | strobe, schematic   | 1.76 ps   | 1.70 ps   | 1.72 ps   |
| smallest strobe delay step (>= 0)                | strobe, schematic   | 0.38 ps   | 0.24 ps   | 0.39 ps   |
| strobe delay range (>= 78 ps)                    | strobe, schematic   | 126.3 ps  | 137.7 ps  | 123.6 ps  |
| residual slicer offset, worst of 20 seeds (<= 10 mV) | slicer, schematic | 2.4 mV  | 5.2 mV    | 2.2 mV    |
| raw slicer offset, worst of 20 seeds (stretch, <= 53 mV, missed) | slicer, schematic | 59.1 mV | 59.1 mV | 59.1 mV |
| device top's flow: violations, setup / hold slack (0, >= 0) | flow_dev, routed layout | 0, +153.4 / +15.3 ps | | |
| controller top's flow: violations, setup / hold slack (0, >= 0) | flow, routed layout | 0, +60.7 / +13.7 ps | | |
| unconstrained endpoints, dev_top / ctl_top (0)   | flow_dev, flow, routed layout | 0 / 0 | | |

The model's eye at the trained point, its drift eyes and its retrain time
are estimates. The drift case trains at the corner, steps VDD and VDDQ by
5% toward 0.70 V and ramps the temperature over -20 to 105 C with a retrack
after each step of at most 25 C; its figures are the worst over every
checkpoint after a retrack. At ff the lane's operating point was not found
on these codes, so the lane started from uic with the reference networks'
levels and its vrefs started up to 35 mV low (design notes, 9.17); that
row stands in `signoff/pending`. The bus meets its own rows (-6.00 dB at
6.4 GHz, 39.1 ps loaded flight, -29.97 dB crosstalk). The slacks are the
worst of the slow and fast corners with a 5% derate, on the routed layouts
with the flow's own extracted parasitics (datasheet, section 9). The whole
`.ci/run` took 73.1 minutes on 8 cores and 376.3 CPU minutes, inside its
90-minute bound and over the 30 minutes and 180 CPU minutes that it aims
at: ctl_top's flow alone took 50.2 minutes and 147.2 CPU minutes of it,
starting 11 minutes in, and the layout fault's dev_top flow set the
10.3-minute fault phase. These overruns stand in `signoff/pending`, and the
datasheet, section 11, gives each bench's time.
With the wire loads of the slicers and emphasis legs doubled, the ss lane
keeps its bits and an eye of 169.45 mV and 0.781 UI, and no row met at 1x
misses (`make wires`, outside CI, schematic; datasheet, section 8).
Rows not met (among them the slicer's noise, the emphasis legs' tap
margins and switch-off, and the ff lane's vref start-up), parts not built
and budgets not met are listed in `signoff/pending`, which CI prints. The
datasheet holds the block figures, the logic's pins and registers, and
each bench's run time.

![Eye at dq_rx, tt, emphasis legs on and off](doc/figures/eye_legs_tt.png)

The eye plot is made by benches/plot_eye.py from the emphasis bench's tt
waveforms of the CI run above (schematic).

![Bus insertion loss](doc/figures/channel_loss.png)

![Training and retrack trace, tt lane model](doc/figures/training_trace.png)

The training trace is made by benches/plot_training.py from the model
bench's tt drift trace of the CI run above (model, with parameters from
schematic block simulations): the logic trains from reset at 0.70 V and
25 C, VDD and VDDQ step to 0.665 V, and a retrack follows each temperature
step on the way to -20 C and then to 105 C.

![Eye at dq_rx, ss lane, wire loads 1x and 2x](doc/figures/eye_wires_ss.png)

The doubled-wire eye plot is made by benches/plot_wires_eye.py from the ss
lane of the CI run above and the ss lane of the doubled-wire run of the
datasheet, section 8 (schematic).

## 3. Tools

The system tools below must be on the machine, since neither make target
installs them. `make lane` needs ngspice 45 with OSDI, Icarus Verilog 13
(iverilog and vvp), the ASAP7 kit under `$PDK_ROOT`, GNU make and
`signoff`, the machine's sign-off command (`signoff help`). `make test`
needs these and also the OpenROAD flow scripts under `$FLOW_HOME` with
OpenROAD, Yosys (read_slang built in) and KLayout with its Python module
(`$PYTHON_EXE`), because the sign-off run routes both logic tops.

Both targets first install the Python packages that the project imports,
pinned in requirements.txt (numpy, scipy, matplotlib, pytest and cocotb
2.1), into the Python 3.11 that runs as `python3` with pip (`make deps` does
this alone). The benches are started by the sign-off as `python3`, so
`PYTHON` must name that interpreter if it is set. `.ci/run` calls `make
test`, so it installs the same list.

Yosys also checks that the logic synthesises (`make rtl-lint`). `signoff
run signoff/aldep.toml` judges every row of the locked limits. Only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`.

## 4. Use

    make lane          # the typical lane on transistors, printed
    make logic         # the logic bench around the lane model
    make crossed       # each block's shortest bench at four crossed corners, outside CI
    make wires         # the doubled-wire study and its datasheet table, outside CI
    make scan          # full vref against delay scans through the logic, outside CI
    make lane-prbs     # the tt lane on transistors carrying PRBS15, counted by prbs_check, outside CI
    make scan-points   # four scan points on the tt transistor lane against the model, outside CI
    make bathtub       # the ss bathtub of the lane model, doc/figures/bathtub_ss.png
    make flow          # both logic tops through the stock flow, and their layout pictures
    make train-timing  # each training step's length on the lane model at tt, ss and ff
    make test          # every test: unit tests, then the whole sign-off run

`make lane` runs the lane bench at tt: the model bench's characterisation
and training at that corner, then the whole lane on transistors on the
codes that the logic found, about 10 to 16 CPU minutes in one process
(12.5 at tt in the CI sign-off run of section 2, and 9.5 beside two
flows after `make deps` had installed the pinned packages into a new
virtual environment). Its progress, a line a step and one per tenth of
the lane's simulated time, can be followed with
`tail -f build/signoff/aldep.sim.lane/spec/lane/tt/command.log`. `make
crossed` runs each block's shortest bench once at four crossings of
process, supply, temperature and passives that the locked corners leave
out (about 90 CPU minutes, one bench at a time; design notes, section 16).
`make bench BENCH=driver CORNER=ss` runs one bench at one
corner, `make model-params` remakes the lane model's tt, ss and ff parameter
files that the logic bench reads (the model bench at each corner, about 10
CPU minutes each; `make -j3 model-params` runs them side by side),
`make scan` trains a byte on each corner's lane model through the logic and
scans every vref code against every second delay code at about 100 words a
point (about 25 CPU minutes a corner; `make -j2 scan` runs two corners side
by side), then draws the worst slicer's scans at tt and ss
(doc/figures/scan_tt.png and scan_ss.png; design notes, 20.6),
`make lane-prbs` and `make scan-points` run the whole tt lane on
transistors on the logic's codes, with lane 0's PRBS15 over 1,024 bits
counted by prbs_check in Icarus and with PRBS7 at four points of the
two-dimensional scan against the model's counts (about 80 and 66 CPU
minutes, one ngspice run each, so they can run side by side; design notes,
section 22),
`make leg-mismatch` runs the leg bench over 20 sense-pair mismatch seeds at
every corner (outside CI), `make wires` runs the lane, emphasis, leg,
slicer, slicer_tcq and des benches with the slicers' and emphasis legs' wire
loads doubled at every corner and writes the datasheet's table against a
sign-off run (about 105 CPU minutes, 19 on 8 cores; datasheet, section 8), and `make rtl-lint` compiles and synthesises the
logic. CI runs `.ci/run`, which installs what the project uses and calls
`make test`.

## 5. Repository

| folder    | holds                                                           |
|-----------|-----------------------------------------------------------------|
| cells/    | one SPICE subcircuit per block, leaves and parents              |
| benches/  | ngspice decks, the bus model and the bench scripts              |
| rtl/      | the logic in SystemVerilog, file list rtl/files.f               |
| model/    | the aldep Python package: lane model, measurements, runner      |
| tests/    | pytest tests, the logic's cocotb benches, cases/, faults/       |
| signoff/  | aldep.toml, the locked aldep.limits.toml, pending               |
| studies/  | configurations of the studies outside CI (doubled wires, lane checks) |
| flow/     | the logic's stock-flow script, settings, SDCs, STA and layout picture |
| doc/      | datasheet, design review, design notes, figures                 |
