# gimfo

On a fresh machine:

    make
    make test

`make` creates a virtual environment in .venv, installs gimfo with numpy, scipy, jinja2, gdstk and matplotlib, renders the netlist of the flipped voltage follower gimfo_fvf and draws its layout. `make test` runs the tests with pytest.

The sign-off step is

    signoff run signoff/fvf.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is printed by CI. signoff/fvf.toml includes the locked limits in signoff/fvf.limits.toml and adds two rows of the project's own, noise_real_bias and peaking_source, which drive the buffer from a real bias mirror and from a 1 kΩ source.

gimfo sizes follower buffers for the IHP SG13G2 1.2 V core devices and carries each buffer through ngspice, a gdstk layout and sign-off after extraction. The first block is gimfo_fvf, which drives 2 kΩ ∥ 1 pF after a baseband VGA. Its design and measured figures are described in doc/fvf.rst.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every bench, with the kit's OSDI models |
| KLayout 0.30 | the kit's SG13_dev PCells (stage one of `gimfo layout`) and the kit's DRC deck |
| signoff | DRC, LVS, extraction and the benches on the extracted netlist against the locked limits |
| IHP SG13G2 kit in $PDK_ROOT (/opt/pdk) | models, PCells and rule decks |

signoff is installed on the machine and is not part of this repository. It runs Magic and Netgen for LVS and extraction.

## Commands

| Command | Writes |
|---|---|
| `gimfo render fvf [--design FILE]` | build/fvf/gimfo_fvf.spice from specs/fvf_start.toml through gimfo/templates/fvf.spice.j2 |
| `gimfo layout fvf [--design FILE]` | build/fvf/devices.gds (kit PCells) and build/fvf/gimfo_fvf.gds |
| `make build` | both of the above |
| `signoff run signoff/fvf.toml` | build/signoff/fvf/report.json |

A design point that can't be read, lacks a key or holds a value that can't be drawn stops both commands with the file, the key and the reason, and exit status 2.

The design point in specs/fvf_start.toml was chosen by ngspice runs of the schematic at every locked corner. It is replaced by the output of `gimfo size fvf` once the device tables and the sizing step exist. Items that are not built or not met yet stand in signoff/pending.

## Repository

| Path | Holds |
|---|---|
| gimfo/ | the Python package |
| gimfo/templates/ | the Jinja2 netlist template |
| gimfo/layout/ | the PCell script and the gdstk assembly |
| benches/ | ngspice testbenches shared by sign-off and the project's own runs |
| specs/ | the buffer specification and the starting design point |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the block description and the design review |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere, tests/faults the fault patches |
| .ci/run | the CI entry |
