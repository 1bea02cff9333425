# sarprobe

sarprobe is a Rust tool that sizes, generates and signs off on-chip observation circuits on IHP SG13G2. It proves itself on two blocks, an undersampling monitor and a temperature and process sensor. The monitor is built as six cells: the sampler with its switch-and-hold core, bootstrap and pulse driver, the two-stage Miller buffer, and the monitor's top cell that holds the sampler and the buffer. The lookup tables of the kit's low-voltage MOS devices cover one finger of any width from 0.15 um to 10 um at every corner, and every block is sized from them. The sensor and the bank are not built yet. Everything of the plan that is not built or not met stands in `signoff/pending` with its reason.

## Cells

| Cell | Contents | State |
|---|---|---|
| switch | sg13_lv_nmos and sg13_lv_pmos transmission gate, cap_cmim hold capacitor, ptap ring, ntap for the pmos well | drawn, clean in DRC, LVS and extraction |
| driver | inverter chain for phi and a late copy of it, NOR of the two for the bootstrap's gate reset, and two inverters from the reset to the pmos gate | drawn, clean in DRC, LVS and extraction |
| bootstrap | boost and divider capacitors (cap_cmim) and the devices that lift the nmos gate above `follow` | drawn, clean in DRC, LVS and extraction |
| sampler | switch, bootstrap and driver inside one substrate guard ring | drawn, clean in DRC, LVS and extraction |
| buffer | two-stage Miller follower: pmos input pair between dummies in the vdd well of its tail, nmos mirror, nmos output stage with a pmos source that copies the first stage's current, cap_cmim Miller capacitor and rppd nulling resistor, ptap ring | drawn, clean in DRC, LVS and extraction |
| monitor | sampler and buffer side by side inside one substrate guard ring, the buffer following `hold` to `out` and `out` driving the bootstrap's `follow` | drawn, clean in DRC, LVS and extraction |

The monitor's ports are `in`, `sample`, `out`, `ibias`, `vdd` and `vss`, and `doc/monitor.rst` describes it. The sampler's ports are `in`, `sample`, `follow`, `hold`, `vdd` and `vss`, and `doc/sampler.rst` describes it. The buffer's ports are `plus`, `minus`, `out`, `ibias`, `vdd` and `vss`, and `doc/buffer.rst` describes it. The switch's ports are `in`, `gate_n`, `gate_p`, `hold`, `vdd` and `vss`. The signals leave on Metal2 at the left edge, `hold` leaves on Metal3 at the top edge, and `vss` is the ring's Metal1. Its sizes come from the lookup tables at every corner, and `build/sizing/switch.md` says how they were found. `doc/switch.rst` describes the cell and `doc/lut.rst` the tables.

## Commands

Set-up and main job, which builds the tool, sizes and generates every block, and runs sign-off:

    make signoff

Tests:

    make test

Both need `PDK_ROOT` with ihp-sg13g2 under it, Rust, KLayout, ngspice, Magic and netgen. `make lock` refreshes the project's copy of the locked corners and specification, which is committed. `make tables` makes the committed lookup tables again from the kit.

| Command | Result |
|---|---|
| `sarprobe sweep DEVICE... [-j N]` | Lookup tables of sg13_lv_nmos, sg13_lv_pmos (each with its width data) or npn13G2 at every corner, or the mismatch coefficients of both MOS devices at tt (`mismatch`; `all` makes every table), in `tests/cases/lut`, N ngspice runs at once |
| `sarprobe lookup DEVICE --corner NAME --l UM [--w UM] ...` | Interpolated values of one finger as `name = value` lines in SI units, of width `--w` or of the tables' 1 um reference finger |
| `sarprobe size buffer` | Buffer sizes in `build/sizing/buffer.sizes`, predicted figures in `build/sizing/buffer.figures` (the hold node's share among them) and a report in `build/sizing/buffer.md` |
| `sarprobe size switch` | Sizes in `build/sizing/switch.sizes`, predicted figures in `build/sizing/switch.figures` and a report in `build/sizing/switch.md` |
| `sarprobe size monitor` | The buffer's, the switch's and the sampler's sizings in that order, each as below |
| `sarprobe size sampler` | Bootstrap and driver sizes in `build/sizing/sampler.sizes`, with `sampler.figures` and `sampler.md` beside it. It matches the pmos gate's edges to the nmos gate's and widens the switch of `sarprobe size switch` until alpha reaches 0.9 at every corner and level, and then rewrites `build/sizing/switch.sizes`. The figures come from the gate model of the driver and the bootstrap with the layout's wiring, and the switch model on its gates |
| `sarprobe aperture` | Boxcar-aperture bandwidths of the 2 ns and 0.5 ns pulses and of the sized switch, without and with the observed node's load, beside the reference paper's figure |
| `sarprobe agree buffer [-j N]` | The buffer's predicted gain-bandwidth, phase margin and offset sigma at tt beside its benches on `build/spice/buffer.spice`, each pair within 20 % or a non-zero exit (`make agree-buffer`, and `make agree` with the sampler and the monitor) |
| `sarprobe agree sampler [--build DIR] [--runs DIR] [--wiring FILE] [--pending FILE]` | The sampler's predicted alpha, THD, bandwidth, gate boost, boost rise, kickback and feedthrough at every corner, read from `build/sizing/sampler.figures`, beside sign-off's runs in `build/signoff/monitor/spec`, one line a pair with its error (alpha and the edges from the sampler's benches, THD at `hold` and the bandwidth from the monitor's undersampling and bandwidth benches), and the committed wiring of `gate_n`, `gate_p` and `hold` beside the run's extracted sampler. Each pair off by more than 20 % (3 dB for THD and feedthrough) is listed as a miss. The bandwidth at tt is the acceptance pair, and its miss, or a missing or garbled input, stops it with a non-zero exit. With `--pending`, a missed acceptance pair passes only while its row `plan:tool:agree_sampler_acceptance` stands in that list, and an agreeing pair under the row fails (`make agree-sampler`, `make agree`) |
| `sarprobe agree monitor [--build DIR] [--tables DIR] [--runs DIR] [--pending FILE]` | The monitor's bandwidth and offset sigma at tt beside sign-off's runs in `build/signoff/monitor/spec`, one line a pair with both values and the error, and `agree monitor: PASS` or `agree monitor: FAIL` with the reasons last. The bandwidth predicted is the sampler's `tt.bandwidth_mhz` in `build/sizing/sampler.figures`, against `bw3db_mhz` of the bandwidth bench. The offset sigma predicted is the buffer's, made again from the tables as `agree buffer` makes it, against the sample sigma of `offset_mv` over the offset bench's 30 samples, and the output says that it leaves out the switch pedestal's spread, which the tool does not model. Each pair must lie within 20 %, and a missing or garbled input fails with a non-zero exit. With `--pending`, a missed pair passes only while its row `plan:tool:agree_monitor_bandwidth` or `plan:tool:agree_monitor_offset_sigma` stands in that list, and an agreeing pair under its row fails (`make agree-monitor`, `make agree`) |
| `sarprobe wiring FILE [--cell NAME] [--output FILE]` | The `Cw` wiring capacitors of one cell (the sampler by default) in an extracted netlist, written as a wiring file, one net pair and its capacitance in farads a line, to `src/blocks/CELL.wiring` by default. The gate model and the switch model of `sarprobe size sampler` read `src/blocks/sampler.wiring` |
| `sarprobe fft FILE --periods J [--name NAME] [--amplitude V]` | The fundamental's peak amplitude in mV, HD2 to HD9 and THD in dBc and the SFDR in dB of a record of held voltages that spans J whole periods, one value a line as ngspice echoes them, printed as `name = value` lines with `NAME_` before each name. With `--amplitude`, it also prints `gain`, the fundamental over V. A garbled record, one too short for each harmonic to have a bin of its own, or one that is not coherent stops it |
| `sarprobe generate BLOCK` | For switch, driver, bootstrap, sampler, buffer or monitor: `build/spice/BLOCK.spice`, the KLayout script in `build/klayout`, `build/gds/BLOCK.gds` and `build/lef/BLOCK.lef`. For the sampler, the buffer and the monitor also `build/gds/BLOCK.blocks`, the box of each block that a guard ring must enclose, in um |

`size` reads the tables from `tests/cases/lut`, or from the folder given with `--tables`, and a missing or garbled table or width data stops it. It predicts every device with its own finger width, and the sizes files give each MOS as the kit's `w` and `ng` and, where a role repeats its unit, `units`; `generate` draws exactly that. It reads the corners from `signoff/monitor.limits.toml` in the working folder, and `size switch` also reads the specification's rows there that it divides into shares. A missing or garbled limits file, or one without a row or bound that the sizing needs, stops it with a message that names the file and the missing row. `size switch` needs the buffer's figures first, for the buffer's input on the hold node, and `size sampler` needs the switch's sizes. `generate` reads the sizes that `size` wrote, or the file given with `--sizes`; the driver, the bootstrap and the monitor read the sampler's file, the sampler reads the switch's file beside its own, and the monitor reads the switch's and the buffer's beside it. A size under the kit's minimum, an unknown device, a kit other than ihp-sg13g2, or a KLayout run that fails or writes no GDS stops it with a message and a non-zero exit. `SARPROBE_KLAYOUT` names another KLayout binary than the one on the path.

## Guard rings

`make guard-ring` generates the monitor again from the sizes in `build/sizing` and runs the project's guard-ring check, `checks/guard_ring.py`, on `build/gds/monitor.gds` with the boxes in `build/gds/monitor.blocks`. Each block must sit inside a closed loop of Activ, pSD and Metal1 of its own, with an unbroken chain of contacts along it and its Metal1 tied to the `vss` label. The check prints a line for each block and ends with `guard ring: PASS` or `guard ring: FAIL`, and a missing or garbled GDS or blocks file fails it. CI runs it before sign-off, and sign-off's fault `guard_ring_deleted` must make it fail.

## Sign-off

The project needs the `signoff` tool, which judges DRC, LVS, extraction, the LEF abstract and the specification rows over the locked corners. It is run as `signoff run signoff/monitor.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and CI prints that list after every run.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | The tool: kit, circuit, layout, sizing and blocks |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tb/` | Benches that sign-off runs on the extracted cells |
| `checks/` | The project's own layout checks, run with KLayout |
| `tests/` | Rust tests, with their inputs in `tests/cases/` and the lookup tables in `tests/cases/lut/` |
| `study/` | Short simulations of the review cases and the checks of the sizing models |
| `doc/` | The design review table and the documents of the cells and the tables |
