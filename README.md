# luabias

luabias sizes, draws and signs off an integrator-based switched-capacitor bias DAC in IHP SG13G2. The DAC ramps in steps under 100 uV and refreshes 14 pF hold capacitors through an 8-channel sample-and-hold demultiplexer, so that many gate electrodes of a quantum device share one DAC. Every device is a 3.3 V sg13_hv MOS, a cap_cmim or an rppd resistor, and every figure is simulated inside the kit's model range of -40 to 125 °C.

The first cell built is `cdac`, the integrator's input capacitor array: 15 active cap_cmim units in a binary array (1, 2, 4 and 8 units) inside a ring of 20 dummy units, one pair of top-plate switches for each unit and driven-plate switches for each branch. The amplifier `ota` and its bias `bias` are sized from gm/ID tables, laid out and signed off with their figures after extraction (reference manual, Amplifier and bias). The integrator holds cdac, the amplifier, Cf, the reset switch and the gate drivers of every switch, and takes its phases and code from the control cell `clockgen`; both are laid out and signed off on their extracted netlists (reference manual, Integrator). The eight-channel demultiplexer `demux8` is sized, laid out and signed off with its pedestal after extraction (reference manual, Demultiplexer). The top cell follows. signoff/pending lists every part and figure that is not met or not built yet.

## Set-up

On a fresh machine two commands do all the set-up, from the repository's root:

    make          # installs the Python packages in .venv, sweeps the gm/ID tables, sizes spec/bias_dac.toml, draws every cell
    make test     # runs the tests

Many tests run ngspice on the kit's models. Rough run times from a fresh clone:

| command | 8 cores | 2 cores |
|---|---|---|
| `make` | 7 minutes | 5 minutes |
| `make test` | 6 minutes | 11 minutes |

Most of `make` is installing the packages and sizing, so it takes about as long on 2 cores. In `make signoff` the integrator's part took 53 minutes on 8 cores in the CI run of revision 3c9b8c7 and about 97 minutes in that of ba2f2de, nearly all of it the step bench over 40 mismatch samples; demux8's part takes about 3 minutes. The 2-core times were taken with `taskset -c 6,7` on revision cec5f9f.

`make` writes build/sizes.json, the netlists in build/netlist (cdac, ota, bias, clockgen, integrator, demux8 and the top cell bias_dac), and build/gds/cdac.gds, ota.gds, bias.gds, clockgen.gds, integrator.gds and demux8.gds. After drawing cdac, ota, demux8 and integrator it runs their layout checks (`luabias check`); bias and clockgen have no layout check of their own. The gm/ID tables are kept under build/gmid (about 140 MB) and swept again only when the kit's model files or the grid change. `make` also writes build/netlist/params.spice, the bench parameters (VCM, VREF, clock period, bus load and the DAC step) that the integrator benches and the droop bench include. `luabias netlist` writes the netlists and that file again from build/sizes.json without sizing. `make signoff` then runs the sign-off of the integrator's cells, with every integrator and clockgen bench at three corners and the step bench over 40 mismatch samples, and of demux8.

## Commands

`make` installs the command in .venv/bin. Run it as `.venv/bin/luabias`, or put that folder on PATH first (`export PATH="$PWD/.venv/bin:$PATH"`), which signoff needs as well, because its planted faults rebuild with the project's Python. The table below assumes the latter.

| command | does |
|---|---|
| `luabias size spec/bias_dac.toml --jobs N` | sizes Cu, Cf, Vstep and the switches from ngspice runs at the corners, and the amplifier and bias from the gm/ID tables, with at most N ngspice runs at once (default: the cores); writes build/sizes.json and the netlists |
| `luabias netlist` | writes the netlists and build/netlist/params.spice again from build/sizes.json, without sizing |
| `luabias layout cdac`, `ota`, `bias`, `clockgen`, `integrator`, `demux8` | draws the cell from the kit's PCells and runs its layout checks; integrator places the built cdac, ota and bias whole |
| `luabias check cdac`, `ota`, `integrator`, `demux8` | runs the layout checks on the built GDS (cdac: wiring of each unit to its branch, centroid, dummy ring, a guard ring of its own for each switch group; ota: the input pair's centroid and guard ring, traced by wiring; integrator: what SUM reaches, traced by wiring, and the amplifier's checks inside the assembled cell; demux8: each channel's dummies at half width on its hold node, a guard ring of its own for each device row) |
| `luabias coupling integrator --nets SUM,OUT` | reads the extracted netlist (build/extracted/CELL.spice, from `signoff extract signoff/integrator.toml CELL`) and lists the largest capacitances from each net to the switching nets, with the step error of a 3.3 V edge on SUM; writes build/coupling/CELL.txt |
| `luabias coupling demux8 --hold` | reads the extracted demux8 and fails when a hold node couples more than 2 fF to BUS or more than 0.5 fF to its own S, G or GN; writes build/coupling/demux8_hold.txt |
| `luabias signoff integrator`, `demux8` | runs `signoff run signoff/integrator.toml` or `signoff/demux8.toml` |
| `luabias sim BENCH --corners tt,ss_hot,ff_cold --mc N --seed S --jobs N` | runs benches/BENCH.sp on the schematic netlists in build/netlist, one worker a corner, with N mismatch samples, at the corners of the limits file that covers the bench's cell (or `--limits FILE`); prints every figure with its unit and the limit of any row that names it, and writes build/sim/BENCH/results.json. The verdict is signoff's |
| `luabias refresh --targets V,V,...` | the schedule and the charge of equations (2) and (3) of a sorted and an unsorted refresh of demux8, and how the charge grows with the number of channels (reference manual, Refresh) |
| `luabias views` | not built yet |

To run one bench at schematic level, for example `luabias sim pedestal --corners tt`. To run it on the extracted netlists as the sign-off does, `signoff sim signoff/demux8.toml pedestal --corner tt --samples 0` (`--schematic` for the schematic). Progress lines of `luabias size` and `luabias sim` go to standard error.

## Tools it needs

| tool | used for |
|---|---|
| Python 3.11 or newer with numpy, scipy, jinja2, gdstk, klayout and pytest | the package and its tests (`make` installs them from PyPI) |
| ngspice 45 | operating points, capacitances and benches |
| KLayout 0.30 (`klayout`) | the kit's SG13_dev PCells and DRC |
| Magic and Netgen | extraction and LVS inside signoff |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, PCells and rule decks |
| `signoff` | the project's sign-off |

The sign-off is the `signoff` command. Only a last line of `SIGNOFF PASS` means that a design is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints after every run. signoff/pending also lists every cell, view and figure of the specification that is not built yet, one row each.

## Layout of the repository

| folder | contents |
|---|---|
| spec/ | design inputs |
| luabias/ | the package: kit, sizing, netlists, layout (luabias/layout), layout checks (luabias/checks, a module a cell and one of shared helpers) |
| templates/ | Jinja2 netlists |
| benches/ | ngspice testbenches, shared by `luabias sim` and signoff |
| benchmarks/ | timing runs that are not tests |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| tests/ | pytest tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for planted faults |
| doc/ | reference manual and the design review table |
