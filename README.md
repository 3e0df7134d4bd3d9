# rodapc

rodapc is a burst-mode VCSEL driver with digital automatic power control
(APC) for the 1.244 Gb/s upstream port of a GPON ONU, in SKY130. A cascoded
NMOS current switch steers a 7-bit DAC current (80 uA a step, 10.16 mA full
scale) between the laser and a dummy load, and a gated sink adds 0 to 3 mA
of pre-bias. The APC samples the monitor photodiode only at the end of
one-bits: a StrongARM latch behind a track-and-hold compares the monitor
signal with the reference, at most once every eight bits, and a controller
steps the modulation code once per burst by the majority of its decisions.
The code is held in a counter between bursts, so the set-point follows the
one level and not the mark density, and nothing droops in the gaps.

## 1. Block diagram

The figure below shows the blocks and the signals between them.

```
 TXD_P/N ──> ld_predrv ──SWP/SWN──> ld_core ──OUT──> laser (VDDL) ~~> photodiode ──MON──┐
                                     ^    ^                                              │
 CODE[6:0], PRE[3:0], BEN ───────────┘    └── VBD, VBP, VCAS <── ld_bias <── IBIAS       │
                                                     │ IBM                               v
 IREF ───────────────────────────────────────────────┴─────────────────────────────> mon_fe
                                                                                  VX │ VR
 CLK, TXD_P ──> strobe_gen ──STB───────────────────────────────────────────────> mon_latch
                  │     ^ ARM                                                        │ DEC
                  │     │                                                            v
                  └─WCLK, FIRED──> apc_ctrl (CLK/8) <────────────────────────────────┘
                                      │ CODE[6:0], SAT_HI, SAT_LO
                                      └──> ld_core
```

| Block | File | Function |
|---|---|---|
| ld_predrv | spice/ld_predrv.sp | Two-stage CML predriver, high level from a native follower |
| ld_core | spice/ld_core.sp | Cascoded switch pair, 127-unit DAC, pre-bias sink, dummy load, gate switches |
| ld_bias | spice/ld_bias.sp | Mirrors IBIAS into VBD, VBP, VCAS, VBN and the monitor bias |
| mon_fe | spice/mon_fe.sp | Common-gate monitor input, reference subtraction, 2 kohm load and clamp |
| mon_latch | spice/mon_latch.sp | Track-and-hold, StrongARM latch and SR output |
| strobe_gen | spice/strobe_gen.sp | Word counter, strobe gate, hold-instant delay, word clock |
| apc_ctrl | rtl/apc_ctrl.sv | Synchronisers, 16-bit vote counter, saturating code counter |
| rodapc | spice/rodapc.sp | Top level |

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands cover the work. The first builds the controller and runs the
whole transmitter in closed loop at the typical corner, the second runs every
test and the sign-off:

```
make transmitter
make test
```

The project needs `signoff`, the sign-off command installed on the
machine, with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog
and the sky130A PDK under `$PDK_ROOT`. Python 3 with NumPy and pytest runs
the measurements and their tests. `make test` runs `signoff run` on every
configuration in signoff/ and then prints signoff/pending. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on the pending list.

## 4. Repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit per block, and the top level |
| rtl/ | apc_ctrl in SystemVerilog |
| benches/ | ngspice decks and command benches of every row, the laser model and the stimulus |
| measure/ | Waveform measurements of the benches, and the stimulus generator |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, Icarus testbenches, planted faults and test cases |
| doc/ | Design review table and notes on design failures |
