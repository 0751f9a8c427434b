# anklet-rfcells

anklet-rfcells is a layout library for RF front ends on SKY130, written as
Magic Tcl generators, and the blocks built from it. The first block is a
duty-cycled sub-GHz wake-up low-noise amplifier: an inductorless cascode
with resistive shunt feedback and an active load, running from 1.2 V
through its own power switch, with a fast pre-charge of its bias filter.
A passive mixer and an RF switch follow in a later release.

Every shape is drawn by the project's own procedures in
`layout/rfcells.tcl` from the rule values in `layout/rules.tcl`. No device
generator or cell of the kit is called or copied.

## 1. Set-up

The machine needs the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`),
Magic, Netgen, ngspice with its XSPICE code models and `vlnggen` script,
Verilator, Icarus Verilog, g++, KLayout, tclsh, Python 3 and the sign-off
command `signoff`. `signoff` is a tool the project needs but does not contain. It
judges the built views, and only a run whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`.

The two set-up commands are listed below.

| Command | Action |
|---|---|
| `make` | builds every view and signs off both configurations |
| `make check` | builds, runs the unit tests (pytest) and then the same sign-off |

`make build` (with `make layout`, `make netlist` and `make cosim`) only
builds. `make cosim` compiles the sequencer, inside the enable bench's
wrapper `benches/sequencer_cosim.v`, with Verilator into
`build/cosim/sequencer_cosim.so` for ngspice's d_cosim, and `make rtltest`
runs its Icarus testbenches (also part of the unit tests). Built
files go to `build/`. `make wiring` extracts the wiring table of the
library's transistor rows, `layout/row_wiring.tsv` (tens of minutes of Magic,
not part of CI), and `make wiringcheck` compares it with rows between its
points. `make sizing PYTHON=...` reruns the sizing study of
the block (tens of minutes of ngspice, not part of CI) and rewrites its
committed records and `design/lna_params.tcl`. `benches/enable_long.py`,
`benches/trim_sweep.py`, `benches/enable_repeat.py` and
`benches/enable_report.py` read the run folders of a sign-off run and
write the tables of `doc/enable.rst`; the first three run ngspice for tens
of minutes and are not part of CI. `benches/trim_room.py CORNER SCALE` runs the
block's trim search with M3's fingers scaled, which `tests/test_trim_room.py`
uses at ss and ff. `sizing/feed.py` measures the VCAS replica's feed
against its headroom at every corner (`sizing/feed_results.toml`),
`sizing/opcheck.py` sets the schematic's operating point beside the
study's model (`sizing/opcheck.toml`), and `sizing/hot_mismatch.py` runs
the sparam, noise and supply benches with 20 mismatch samples at ss_hot
and ff_hot through `signoff sim` (`sizing/hot_mismatch.toml`), and
`sizing/loop_margin.py` gives the phase margin of the mirror input's
amplifier loop at every corner from a voltage and a current injection at
the amplifier's output; each runs ngspice for minutes and none is part of
CI. `sizing/switch.py` and `sizing/bias.py` size the power
switch and the bias path from `design/lna_params.tcl`; `make sizing` runs
`sizing/bias.py --netlist-only` and `sizing/write_params.py` a second time,
because the bias path takes the mirror input, the replicas and the drop
from the parameter file. CI runs `.ci/run`, which installs the packages,
runs `make check` with an empty HOME and prints the open items.

## 2. Layout

| Folder | Contents |
|---|---|
| `layout/` | the library, its rule values, its wiring table and the test-cell scripts |
| `netlist/` | schematic netlists and the scripts that type them out |
| `design/` | the block's device sizes, written by the sizing study |
| `sizing/` | the sizing, reference, power-switch and bias studies and their records |
| `rtl/` | the enable sequencer in Verilog and its testbench (`rtl/tb/`) |
| `benches/` | ngspice benches of the block for `signoff`, and their post scripts |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | unit tests, their inputs (`cases/`) and fault patches |
| `doc/` | library manual and design review |

The library manual is `doc/library.rst`, the sizing report
`doc/sizing.rst`, and the sequencer and enable report `doc/enable.rst`.

## 3. Block ports

The block `lna` has the ports below, in this order.

| Port | Use |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| RFIN, RFOUT | RF input (50 ohm, AC-coupled inside) and output |
| PWR_N | power switch, low to turn the block on |
| PRE | bias pre-charge, high for the pre-charge pulse |
| BOOST | first phase of the pre-charge (replica drive), high only while PRE is high |
| TRIM0 to TRIM6 | reference trim code TRIM[6:0], static, searched once at 27 C and 1.20 V |

PWR_N must fall no later than PRE rises at these ports. The reset on
PWR_N holds the reference's start-up node while the block is off, so a
PRE edge that comes first loses its start-up kick, and the enable then
fails at ss and -20 C.

The sequencer `sequencer` (rtl/sequencer.v) has the ports below.

| Port | Use |
|---|---|
| CLK | 50 MHz clock |
| RST_N | asynchronous reset, low holds the block off |
| EN | enable, asynchronous to CLK |
| PWR_N | low while EN is high and RST_N is high, without waiting for CLK |
| PRE | high from EN's rise to the N_PRE-th (5th) clock edge after the first edge that sees EN |
| BOOST | high from EN's rise to the N_BOOST-th (3rd) such edge, never after PRE falls |
| READY | high from the N_READY-th (16th) such edge |

A falling EN, or RST_N going low, ends PRE, BOOST and READY at once.
