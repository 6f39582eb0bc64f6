# lizboostsizer

lizboostsizer takes a written specification to signed-off silicon on SKY130. A Tcl sizer, driven by gm/ID tables that ngspice sweeps, sizes each block, and Magic Tcl scripts draw its layout from hand-painted leaf cells. The first block is `boost_ota`, the gain-boosted folded-cascode fully differential OTA of a pipeline ADC's sample-and-hold, at 1.3 to 1.5 V with low-threshold devices.

Only the input pair of `boost_ota` is built so far. The gm/ID tables, the sizer, the boosters, bias, CMFB and the benches follow, and `signoff/pending` lists every part that is not built yet.

## What you need

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A technology under `$PDK_ROOT` (default `/opt/pdk`) | painting and tiling the layouts |
| tclsh 8.6 with tcltest | netlist writer and the test suite |
| Python with the `klayout` module, as `$PYTHON_EXE` (default `/opt/eda/bin/python3`) | the layout check |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the faults |
| GNU make, patch, git | the build, and planting faults in copies |

`signoff` is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the expected result while parts of the block are still missing.

On a fresh Debian machine, `bash .ci/run` installs make, tcl, patch and git with apt-get if they are missing, and stops with a message if one of the EDA tools above is absent.

## Commands

Run both from the repository root.

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` and runs `signoff run signoff/boost_ota.toml` |
| `make test` | what CI runs: the build, the layout check, the tcltest suite and the whole sign-off |

The steps can also be run one at a time.

| Target | Result |
|---|---|
| `make layout` | GDS of every cell in `build/gds/`, painted by `layout/make.tcl` |
| `make netlist` | schematic netlists in `netlist/`, typed by `netlist/make.tcl` |
| `make check` | the guard ring and dummy check of the input pair, and the tap piece check |
| `make unit` | the tcltest suite, which ends with the line `N passed, N failed` |
| `make signoff` | `signoff run signoff/boost_ota.toml` on what was built |

Every step prints its wall time as a `stage NAME: N s` line.

## Input pair

The input pair is a pfet_01v8_lvt differential pair in two rows. Row 1 repeats ABBA and row 2 repeats BAAB, so the two devices share one centroid for any even finger count. Device A has its gate on `inp` and its drain on `dp`, and device B has its gate on `inn` and its drain on `dn`. A tied-off dummy finger ends every row. An n+ guard ring in the n-well ties the well to `vdd`, and a p+ substrate ring outside it ties to `vss`.

| Port | Layer | Description |
|---|---|---|
| inp, inn | metal3, metal2 | gates |
| dp, dn | metal3 | drains |
| tail | metal3 | common source |
| vdd | metal1 | n-well ring, the body of both devices |
| vss | metal1 | substrate ring |

The finger is 5 um wide and 0.35 um long, on a 1.25 um pitch. The finger count per side is set in `design/input_pair.tcl` until the sizer writes `design/boost_ota.sizes`. At 24 fingers per side (120 um) `make layout` draws the pair with its rings in 44.0 um by 26.8 um, and `signoff run signoff/boost_ota.toml` reports a bounding box of 1197.8 um2 (input_pair.area_um2), which includes the implants around the outer ring.

| Leaf cell | File | Contents |
|---|---|---|
| pair_unit | `layout/cells/pair_unit.tcl` | one finger with its gate contact and metal1 source and drain columns |
| dummy_unit | `layout/cells/dummy_unit.tcl` | the same finger with gate, source and drain joined on metal1 |
| guard_segment_n, guard_segment_p | `layout/cells/guard_segment.tcl` | 2 um straight pieces of n+ tap in n-well and of p+ substrate tap |

A lone pair_unit or dummy_unit has an n-well without a tap, which Magic's full rules refuse, so both are checked inside input_pair.

## Layout check

Extraction cannot see a guard ring with a gap, nor a row that lost its end dummy, because LVS drops shorted dummies. `layout/check_layout.py pair` reads the built GDS with KLayout, extracts every p-channel device with its nets, and fails when a row does not end in a dummy at both sides (a dummy has gate, source and drain on one net), when the n+ taps do not form a closed ring around every device, or when the p+ taps do not form a closed ring around the n-well ring. `layout/check_layout.py segment` requires a tap piece to hold one net with its port label and no device. This stands in for LVS on the tap pieces, whose empty schematics signoff's LVS refuses. The check exits with 1 when it finds a fault and with 2 when it cannot read its input.

Two planted faults in `tests/faults/` prove that the check sees what extraction cannot: `guard_ring_removed` leaves one segment out of the n-well ring, and `dummy_removed` leaves out the left dummy of the first row. `signoff run` applies each to a copy and requires `make check` to fail.

## Tests

The suite in `tests/` runs with `make unit`. `tests/cases/make_cases.py` derives its layout cases from the built pair (rings with a slot of one 5 nm grid step, missing or untied dummies at either end, storage order reversed, a mirrored copy, and unreadable files). A test that fails and stays in the suite as a known miss is listed in `tests/misses` with its reason, and the suite passes only when every failure is listed there.
