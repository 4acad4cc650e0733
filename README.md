# Veelock deskew channel

Veelock is a hard clock-deskew IP for SKY130. One channel takes the 50 MHz
reference, delays it through a coarse and a fine delay line and drives a
compute tile's clock net. At power-up a bang-bang loop compares the far end of
the tile net with a replica of the same path, held at mid-code, and steps the
codes until the two rising edges line up. After lock the detector is powered
down and the codes are held, so the channel draws only its bias and switching
current.

    CLK_IN -> clock_input -+-> coarse_dac/coarse_line -> fine_line -> tile_driver -> CLK_TILE ~~tile net~~> CLK_FB -+
                           |                                                                                     bpd -> LATE/EARLY -> deskew_ctrl
                           +-> coarse_dac/coarse_line -> fine_line -> replica_driver (1/16 load) -> REF --------------+          |
                           |      (codes tied to 16)       (16)                                                                   |
                           +-> CLK_CTRL (inverted, gated by BPD_EN) ----------------------------------------> controller clock  |
                                              COARSE[4:0], FINE[4:0], BPD_EN <-----------------------------------------------------+

Every analog block is a hand-written SPICE subcircuit on the PDK's 1.8 V
devices (spice/). The controller is synthesisable SystemVerilog for
sky130_fd_sc_hd (rtl/), and runs inside ngspice through d_cosim and Verilator
in the benches. The design is explained in doc/design.md.

## Results

RESULTS_TABLE

## Getting started

Two commands set everything up on a fresh machine and run the work:

    make calibrate    # builds the controller library, runs the calibrate bench at typical
    make test         # the project's own tests (measurement code and controller sequences)

`make CORNER=ss_cold calibrate` picks another corner, and `make range`,
`make fine` and `make bpd` run the other benches. `make signoff` runs the
whole sign-off, which is what CI does.

The tools below must be on the machine. They come with the chip image and are
not installed by the project.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. It runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the controller library for d_cosim |
| Icarus Verilog | the controller's tests |
| Yosys with read_slang | the synthesis check of the controller |
| tclsh | the post-processing of the benches and the test runner |
| SKY130 PDK under $PDK_ROOT | device models and standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level deskew.spice |
| rtl/ | the controller, its counter and the d_cosim wrapper |
| benches/ | the ngspice decks, the tile net model and the post scripts |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| tests/ | measurement tests, controller tests, planted faults and test inputs |
| doc/ | design notes, the design review and the failure log |
