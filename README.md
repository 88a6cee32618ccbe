# Horvik data slicer

Horvik is the data slicer hard macro of a sub-GHz wake-up receiver on IHP SG13G2, built from
sg13_lv MOS at 1.2 V. Once per cycle of a 100 kHz clock it compares the envelope detector's
differential baseband and delivers one bit on DOUT. At power-up it shorts its inputs to the common
mode, measures its own offset and trims it with a 6-bit reference DAC, then releases the inputs.

The core is a Lewis-Gray dynamic comparator whose input pair (M1, M4) and reference pair (M2, M3)
work in triode, so the trip point is G (REFP - REFN) with G close to 1. Skewed buffers and a NAND
SR latch hold each decision for a whole period. A weak-inversion beta multiplier on rhigh feeds a
current-steering trim DAC that sinks into rhigh loads returned to VCM. A SystemVerilog controller
runs the calibration on the falling clock edge and stops its own clock when it is done.

```
          +-----------------+        +-------------------+      +-------------+
 INP ---->| input switches  |--CINP->|                   |--SB->| skewed bufs |--> DOUT
 INN ---->| series + shunt  |--CINN->|  Lewis-Gray       |--RB->| NAND SR     |
 VCM --+->| transmission g. |        |  comparator       |      | latch, buf  |
       |  +-------^---------+   +--->|  (triode inputs)  |      +------+------+
       |          | CAL         |    +---------^---------+             |
       |  +-------+------+ REFP,REFN           | CLKI                  |
       +->| rhigh loads  |------+        +-----+------+                |
          | trim DAC 6 b |<- CODE, HALF -| clock buf. |<-- CLK         |
          +------^-------+               +------------+                |
                 | VBN       +-----------------------------------+     |
          +------+-------+   | controller (SystemVerilog)        |<----+
          | beta-mult.   |   | wait 32, SAR 6 x 4 votes, release |<-- RST_N
          | bias, start  |   +--> CAL, HALF, CODE, TRIM, CAL_DONE|
          +--------------+   +-----------------------------------+
```

## 1 Results

RESULTS_TABLE

## 2 Running it

The project needs the tools of the chip machine image on the PATH: ngspice 45 with XSPICE
d_cosim, Icarus Verilog 13, Yosys, Python 3 with numpy, and `signoff`, the sign-off command of
this workplace, which judges every figure against the specification. Only a run whose last line
reads SIGNOFF PASS is signed off.

On a fresh machine, from the root of a clone, this command sets up what it needs and runs the
main job, the whole slicer at the typical corner with its figures printed:

    make slicer

This command sets up the same and runs the unit tests (controller in Icarus, the slicer and
balanced-method measurements, the kit fit):

    make test

Every bench runs alone at one corner as `make BENCH CORNER=slow` (slicer, offset, trim, startup,
delay). `make signoff` runs the whole sign-off, which `.ci/run` also does for every configuration
in signoff/ before it prints signoff/pending.

## 3 Blocks

BLOCKS_TABLE

## 4 Balanced method

BALANCED_SECTION

## 5 Sign-off status

STATUS_SECTION

## 6 Files

The repository is arranged by the flow of the design.

| Folder    | Contents                                                               |
|-----------|------------------------------------------------------------------------|
| spice/    | one hand-written subcircuit a block, and the analog top                 |
| rtl/      | controller                                                             |
| tb/       | controller testbenches and the logic of the whole-circuit bench        |
| sizing/   | balanced method, its kit fit and pair benches                          |
| benches/  | ngspice decks and the script that measures the slicer run              |
| signoff/  | configuration, locked limits copy, pending list                        |
| tests/    | unit tests, tests/cases                                                |
| doc/      | design review, design failures                                         |
