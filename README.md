# rudrect-primitives

Layout primitives for the thick-oxide devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim), and the self-driven active rectifier of an HF tag front end built from them. Every primitive is a Python function on `klayout.db` that draws its cell from kit layers, with an xschem symbol and schematic beside it. The library holds multi-finger HV switches (`switch_p`, which becomes the pass device M1 of the active diode, and `switch_n`), a common-centroid diode-connected pair (`pair_p`), an HV inverter, rhigh and rppd serpentines, a cap_cmim array and the two guard rings. A switch's gate strap is Metal1 along one end of the fingers, fed from one point, so a cut strap shows up in LVS. The datasheet is `doc/primitives.rst`. The active diode (M1 to M5, Rb2, Rb5) and the rectifier top with its 100 pF store are drawn from the same primitives (`rudrect/blocks/`) and signed off by `signoff run signoff/rectifier.toml`, four planted faults included. Their sizes live in one committed record, `rudrect/sizing_record.json`, which `python3 -m rudrect.sizing` writes from the sizing search and every view reads. Three benches measure them, run by signoff on the extracted netlists: `rect` (`python3 -m rudrect.bench.rect`, efficiency, reverse charge, loss split, gate stress), `ideal` (`python3 -m rudrect.bench.ideal`, the references: M1 alone with its gate switched between GND and OUT as the upper bound, the whole circuit under that drive and under ideal timing at the G1 levels, with the drive's cost from its gate charge) and `startup` (`benches/startup.sp`). The datasheet is `doc/active_diode.rst`. The sizing search, the crossings of the operating range and the W1 study are reported in `doc/sizing.rst`, `doc/crossings.rst`, `doc/crossings_extracted.rst`, `doc/crossings_prelayout.rst` and `doc/study_w1.rst`. The power-on reset `por` of the next release (ports VDD, RST_N, GND) is drawn from the same devices, schematic and layout (`rudrect/blocks/por.py`, its stubs placed by `rudrect/blocks/channel.py`), sized by `python3 -m rudrect.sizing --por` into the `por` part of the record, and signed off by `signoff run signoff/por.toml` with the top cell `tag_supply` (the rectifier with the power-on reset on its OUT, ports IN, OUT, RST_N, GND), seven benches (`benches/por_ramp.sp`, `por_stall.sp`, `por_brownout.sp`, `por_glitch.sp`, `por_cycle.sp`, `por_iq.sp`, and `por_rail.sp` on `tag_supply`) and two planted faults. Its datasheet is `doc/por.rst` and its design note `doc/por_design.rst`.

## Running

On a fresh machine, from the project root:

| Command | Does |
|---|---|
| `make` | sets up the venv, builds every layout and netlist from source, runs the sign-off, and then `make prelayout` |
| `make prelayout` | after the sign-off: every binding row again on the rectifier's extracted netlist with the kit's pre-layout device capacitance, which the extraction drops; it stands in for the row `release1:extract:pre_layout` of `signoff/pending` and fails where a row misses |
| `make por-prelayout` | after `signoff run signoff/por.toml`: every binding row of `signoff/por.limits.toml` that the benches show, again on the extracted netlist with pre_layout=1, at tt, ss_hot and ff_cold and on every mismatch sample; it fails where a binding row misses or a run gives no value (part of `make`) |
| `make test` | runs the tests (pytest) |

`.ci/run` does both, prints `signoff/pending` and fails when a test fails or a sign-off says FAIL.

To run one bench point by hand, use signoff, which supplies the kit models, the corner and the `.spiceinit` with the OSDI models (run directly, ngspice stops with "Unable to find definition of model"):

    signoff sim signoff/rectifier.toml rect --schematic --corner tt --at freq=13.56e6 --samples 0

The studies run outside CI and write their own kit headers and `.spiceinit` into `build/study/`:

| Command | Does |
|---|---|
| `python3 -m rudrect.study.closure` | sizing variants at the locked corners |
| `python3 -m rudrect.study.search --crossings --discrete` | the sizing search at the kit's rated lengths; with `--wired NETLIST` each point runs on the schematic with the wiring capacitance of an extracted netlist; `python3 -m rudrect.sizing --from-search FILE` writes its result as the record |
| `python3 -m rudrect.study.crossings --rst FILE` | the crossings of the operating range, without mismatch and with every mismatch sample that the specification configures, on the schematic; with `--netlist build/signoff/rectifier/netlists/rectifier.spice` on the netlist of the last sign-off run, and with `--prelayout` also on that netlist with the kit's pre-layout device capacitance |
| `python3 -m rudrect.study.w1 --rst FILE --svg FILE` | the frequency limit against W1, with the plot of PCE against frequency for each width |
| `python3 -m rudrect.study.curves --netlist build/signoff/rectifier/netlists/rectifier.spice --rst FILE --svg-folder DIR` | PCE and VCE against frequency, input amplitude and load current at the locked corners on the extracted netlist, with a plot of each; `--rsource OHM` puts a source resistance in series with the input |
| `python3 -m rudrect.study.extracted --crossings` | the last sizing stage: the search run on candidate layouts, each extracted by `signoff extract` and scored on its extracted netlist; `python3 -m rudrect.study.search --report doc/sizing_points.rst TITLE=JSON ...` writes the appendix of every search |
| `python3 -m rudrect.study.datasheet --schematic DIR ... --commit HASH --schematic-command CMD ...` | the figure tables of the datasheet, from the spec folders of a sign-off run and of `signoff sim --schematic` runs, with the verdict read from the sign-off's `report.json` |
| `python3 -m rudrect.study.por_crossings --rst FILE` | the power-on reset's ramp, brown-out and iq benches on its schematic at ss, ff, sf and fs, at -40 and 125 C, with the passive corners at bcs and at wcs, and the least margin of each row; `--netlist build/signoff/por/netlists/por.spice` runs the extracted netlist, `--rails 1.45,1.7,2.0` several rails and `--sample N` one seeded mismatch sample |
| `python3 -m rudrect.study.supply_rect --rectifier FILE --supply FILE --rst FILE` | the rect bench at the rectifier's locked corners on an extracted `rectifier` and an extracted `tag_supply`, with the cost of the power-on reset in PCE and VCE; the bench takes `tag_supply` with `RECT_TOP=tag_supply` |
| `python3 -m rudrect.study.por_waves --netlist FILE --label TEXT` | the ramp and brown-out waveforms of the power-on reset at the three locked corners, as `doc/por_ramp.svg` and `doc/por_brownout.svg` |
| `python3 -m rudrect.study.prelayout --rst FILE` | after `signoff run signoff/rectifier.toml`: the binding rows on the netlist that the sign-off extracted, as signed off and with the kit's pre-layout device capacitance (pre_layout=1); it fails where its run of the signed-off netlist differs from the sign-off's figure, or where a binding row misses on either netlist |
| `python3 -m rudrect.study.por_prelayout --rst FILE` | after `signoff run signoff/por.toml`: the power-on reset's binding rows on the extracted netlist with pre_layout=1, with the least margin of each row and its corner and sample; `--netlist` takes another netlist, which must carry pre_layout=0 on its transistors |

## Tools

The project needs the tools below. Only the Python packages are installed by the project (into `build/venv`, from PyPI); the rest are used as installed on the machine.

| Tool | From |
|---|---|
| KLayout (`klayout`, Python module `klayout.db`) | machine install; the `klayout` package from PyPI in the venv |
| numpy, matplotlib (plots of the studies, written as SVG), pytest | PyPI, in the venv |
| xschem | machine install, with the kit's `xschemrc` |
| ngspice | machine install, with the kit's PSP and r3_cmc OSDI models |
| Magic and Netgen | machine install, run by `signoff` for LVS and extraction |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | machine install |

No package had to be replaced by another.

`signoff run signoff/NAME.toml` is the project's sign-off. It runs the kit's KLayout DRC deck, LVS and extraction with Magic and Netgen, and the benches in `benches/` on the extracted netlists at every corner of the locked specification. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout

| Folder | Contains |
|---|---|
| `rudrect/` | the package: `tech.py` (layers and rules), `layout/` (generators), `blocks/` (active diode, rectifier and power-on reset layouts, the stub placement of the power-on reset), `cells.py` (signed-off instances), `sizing.py`, `por_sizing.py`, `schematic.py`, `targets.py` (generator targets for the benches), `checks/` (own layout checks), `bench/` (command benches) |
| `xschem/` | symbols and schematics (generated by `rudrect.schematic`), and the `xschemrc` |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, copies of the locked limits, `pending` |
| `tests/` | pytest; `cases/` for own inputs, `fixtures/` for files from elsewhere, `faults/` for patches |
| `doc/` | datasheets and the design review table |

Build products go to `build/` and are never committed.
