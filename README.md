# rigmac

rigmac is a current-domain multiply-accumulate column on IHP SG13G2. Sixteen 6T cells hold one weight
bit each; a cell whose row activation is high and whose weight is 1 sinks one unit current (5 uA) from
a summing line held at 0.25 V by a regulated-cascode clamp. A 1 : 2 pMOS mirror copies the sum onto
node X, where a binary current DAC takes it away again, and a comparator decides the sign of what is
left. Successive-approximation logic in SystemVerilog runs the DAC and the comparator, so that the
column returns popcount(activation AND weight), 0 to 16, as a 5-bit code at 40 MS/s from 1.2 V.

```
 VDD ----+--------------------------------+            rigmac_mirror: 1 : 2, wide-swing cascode
      [1x]==========gates==============[2x]             (VCP from rigmac_bias)
         | MI                             | X ----+---------------------+
 booster-+-> clamp nMOS                   |       |                     |
 (+)VCLAMP  | SL = 0.25 V              rigmac_dac  rigmac_cmp: X against XR, sampled,
 (-)SL      |                          2b + 3 units   two-stage latch, NOR SR latch -> CMP
   +--------+---------+-----------+       |
   | 16 x rigmac_cell | standing  |     B[4:0]            RSTX, LATCH
   | weight, ACT,     | unit      |       ^                  ^
   | unit source, keeper          |       |                  |
   +------------------+-----------+    rigmac_sar (SystemVerilog, d_cosim): CLK RST_N CMP
   VBN, VCP, VBP <- rigmac_bias (replica of the read stack on IREF = 5 uA)
```

Each cell counted sinks one unit from SL, and the clamp carries three standing units as well, so the
mirror sources 2(N + 3) units into X. The DAC sinks 2b + 7 units (its switched weights, one fixed
unit and six that cancel the standing ones), so CMP = 1 exactly when N >= b + 1 and every threshold
lies half an LSB from the counts on either side. The logic tests T = 16 first and keeps each bit
whose test says N >= T. A conversion takes six clock cycles (240 MHz at 40 MS/s) and uses both
edges: in k0 the sum settles with b = 15, and in k1 to k5 X is reset in the clock's high half and the
comparator decides in its low half. Each decision is written into the trial register at the next
rising edge, and the reset in the column lasts until the new trial has reached the DAC. DONE pulses
for one cycle with each new code.

The clamp's booster is a symmetrical OTA with an adaptive tail (class AB). Each cell's keeper parks
its read port at SL's potential while the cell is not counted, and the keeper's drain node, which
falls by about 0.9 V when the cell starts to count, kicks the booster's pull-up mirror through a
2 fF capacitor on the FF line, so the clamp's gate moves with the cells' current. Every DAC bit has
compensation devices on VBN that take back the channel charge its group gives up when it switches;
from bit 2 up the group's switch is driven from the bit's complement through a second inverter, so
that the group turns on while those devices take its charge.

## Ports

| Port | Direction | Function |
|---|---|---|
| ACT0..ACT15 | in | row activations, CMOS, changed at the clock edge that starts a conversion |
| WL0..WL15, BL, BLB | in | cell write: word lines and bit lines |
| IREF | in | 5 uA reference current |
| VCLAMP | in | 0.25 V clamp reference |
| VCMP | in | 0.25 V comparator reset level, from a source of 1 kOhm or less, which supplies each reset's net current |
| CLKI, RST_N | in | 240 MHz clock (six times the conversion rate) into the IP's own clock buffer, asynchronous reset (synchronised inside) |
| CODE[4:0], DONE | out | result and its one-cycle strobe |
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), -40 to 105 C |

## Results

The figures are from the CI run of the present sources (`bash .ci/run` on a clean clone with an
empty HOME, 2026-12-26, 49.7 minutes of wall time and 303 CPU minutes on 8 cores, over CI's 45 minutes
and 180 CPU minutes; see `ci-time` on the pending list), unless a row names another run. `signoff run signoff/core.toml` ended SIGNOFF PASS: DRC clean, LVS matched, the
planted layout fault caught by LVS, and the excursion on the extracted core 6.8 to 11.1 mV over the
five corners. `signoff run signoff/rigmac.toml` ended SIGNOFF OPEN, every failing row on the pending list.
Every figure is on the extracted core with the cells, bias and comparator as schematics, except where
the view says schematic. The corners are tt (1.2 V, 27 C), ss and sf (1.08 V, -40 C), ff (1.32 V,
105 C) and fs (1.08 V, 105 C).

| Row | Limit | Figure | Corner | View | State |
|---|---|---|---|---|---|
| Summing-line excursion, N = 0 to 16 (`transfer`, core configuration) | <= 15 mV | 11.1 mV | fs_hot | extracted | met |
| Summed-current INL (`transfer`) | <= 0.25 LSB | 0.020 LSB (0.006 at ss_cold, 0.001 at tt) | ff_hot | extracted | met |
| Settling to 0.25 LSB after 0 to 16 (`step`) | <= 4 ns | 2.89 ns | ss_cold | extracted | met |
| Clamp loop phase margin, N = 0 and 16 (`loop`) | >= 45 deg | 47.2 deg | ff_hot | extracted | met |
| Start-up from the supply ramp (`startup`) | <= 2 us | 1.54 us | ff_hot | extracted | met |
| Power at 40 MS/s, N = 16, logic on kit-cell transistors (`power`) | <= 720 uW | 679.0 uW, 107.8 uW of it logic | tt | extracted | met |
| Error sigma at threshold 16.5 (`mismatch`, 40 samples) | <= 0.2 LSB | 0.260 LSB (net current 0.149, comparator 0.197) | tt | extracted | missed, pending |
| Whole column at typical: wrong codes (`column`) | 0 | 0 of 30 | tt | extracted | met |
| Code errors at 40 MS/s (`column`, the kit-cell logic's delays in the deck) | 0 | 0 of 30 at tt and ff_hot, 3 at fs_hot, 4 at sf_cold, 9 at ss_cold (every 8 read as 7 at the cold corners) | every corner | extracted | missed, pending |
| SAR self-checking bench and reset test (`sar_rtl`, Icarus) | 0, 0 | 0 failures, 0 unknowns | none | RTL and gates | met |
| Model INL against the transistors (`model`) | <= 0.1 LSB | not built | | | pending |
| SAR through the kit's flow (`sar_flow`) | 0, >= 0, >= 0 | not built | | | pending |
| Stretch: input-referred noise, estimated from .noise (`noise`) | <= 0.05 LSB | 0.035 LSB | worst corner | extracted | met |
| Stretch: code errors at 60 MS/s (`column60`) | 0 | 8 of 32 | tt | extracted | missed, pending |
| Plan: the error sigma's shares, net current and comparator (`mismatch`, 40 samples) | <= 0.14, <= 0.03 LSB | 0.149, 0.197 LSB | tt | extracted | missed, pending |
| Plan: mirror time constant at N = 16 (`mirror`, on the core) | <= 0.6 ns | 0.583 ns | fs_hot | extracted | met |
| Plan: mirror ratio error sigma (`mirror`, 40 samples) | <= 0.6 % | 0.46 % | tt | extracted | met |
| Plan: settling 0 to 16 at every corner (`step`) | <= 3.5 ns | 5.76 ns (4.16 at ff_hot) | fs_hot | extracted | missed, pending |
| Plan: settling 16 to 0 (`step`) | <= 3.5 ns | 3.96 to 8.56 ns | every corner | extracted | missed, pending |
| Plan: SL's dip and rise during the steps (`step`) | <= 60 mV | 61 mV dip (ss_cold), 120 mV rise (ff_hot) | | extracted | missed, pending |
| Plan: loop crossover and phase margin (`loop`) | >= 120 MHz, >= 60 deg | 80 to 110 MHz, 47 deg | every corner, ff_hot | extracted | missed, pending |
| Plan: device margins (`headroom`) | >= 30 mV | -220 mV (the mirror's input cascode, N = 0) | ff_hot | schematic | missed, pending |
| Plan: gain error (`transfer`) | within 0.5 % | 0.93 % | ff_hot | extracted | missed, pending |
| Plan: logic power (`power`) | <= 160 uW | 107.8 uW | tt | extracted | met |
| Plan: total power, and the amended plan's line (`power`) | <= 650, <= 680 uW | 679.0 uW | tt | extracted | 650 missed, pending; 680 met |
| Plan: kit-cell SAR in the loop (`gates`) | 0 | 0 of 4 at tt and sf_cold, 1 of 4 at ss_cold and fs_hot (15 as 14), 2 of 4 at ff_hot (16 as 17) | | extracted | missed, pending |
| Plan: comparator with held gates and the kit-cell RSTX and LATCH (`cmp_held`) | 0 of 21 wrong | 0 | every corner | schematic | met |
| Amended plan: X against VCMP's source at each reset's end, net current within two units (`column`) | <= 3 mV | 51.5 to 64.1 mV | every corner | extracted | missed, pending |
| Amended plan: X against XR at each window's start (`gates`) | <= 3 mV | 4.9 to 7.9 mV | every corner | extracted | missed, pending |
| Amended plan: VBN's step at each reset and capture (`column`) | <= 2 mV | 6.6 to 9.4 mV, 7.6 to 11.2 mV | every corner | extracted | missed, pending |
| Plan: error at X after a code change (`vbn`) | <= 0.05 LSB | 0.34 to 0.62 LSB (0.62 at fs_hot) | every corner | extracted | missed, pending |

The layout of the core, drawn by `layout/rigmac_core.py` and rendered by `layout/render_core.py`:

![rigmac_core](doc/rigmac_core.png)

## Use

The project needs these tools, as installed on the development machines:

| Tool | Version used | For |
|---|---|---|
| ngspice, with XSPICE d_cosim and OSDI | 45 | every bench |
| Verilator | 5.046 | the SAR inside ngspice (d_cosim) |
| Icarus Verilog | 13.0 | the logic's self-checking and reset benches |
| Yosys, with read_slang | 0.69 | the SAR's synthesis onto sg13g2_stdcell |
| KLayout, with its Python module | 0.30 | the core's layout script, the kit's DRC |
| Magic and Netgen | 8.3.629, 1.5.321 | extraction and LVS inside `signoff` |
| IHP SG13G2 open PDK | 0.3.0, under `$PDK_ROOT` | devices, standard cells, PCells |
| Python 3 with numpy, scipy, pytest | 3.11 | measurements and tests |
| `signoff` | 1.6 | the sign-off of both configurations |

`signoff` judges the design against the locked rows of the specification (see `signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
is on the pending list, `signoff/pending`. On a fresh machine:

```
make column    # builds the logic and the core's layout, runs the whole column at typical, prints every code
bash .ci/run   # installs the Python packages, builds everything and runs the tests, as CI does
```

The tests are `make test`: pytest on the measurement code and the generated netlists, then
`signoff run signoff/rigmac.toml` (every row of the column, with the core extracted) with
`signoff run signoff/core.toml` (the drawn core: DRC, LVS, extraction and the excursion row on it)
beside it on two cores, the core's report after the column's, then the pending list. `make headroom`
runs the schematic-only device margins at every corner, and `make layout`
draws the core into `build/gds/rigmac_core.gds`.

## Layout of the repository

| Folder | What it holds |
|---|---|
| `ip/` | one block a file, hand-written SPICE; `rigmac_dac.sp` and `rigmac_array.sp` are typed out by the scripts beside them |
| `layout/` | the core's layout script (KLayout, IHP PCells) and its renderer |
| `rtl/` | SAR logic, its clock gate and the d_cosim wrapper |
| `tb/` | Icarus benches of the logic (self-checking, reset) |
| `benches/` | ngspice decks; `column.py` types out the column, power and gates decks and their frame files |
| `meas/` | measurements run after the decks, with their tests in `tests/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design notes, the review table, the crossing runs and the layout's picture |
| `tests/` | pytest, and in `tests/cases/` the inputs the project writes (the planted faults' patches) |
