# Working on ticstart

## Registries

- Ask a registry only for packages that the project imports, never for another project's source or test data.
- What was refused is not asked for again by another name, route or site.

## Simulation

- One ngspice thread a run (`set num_threads=1`), fixed seeds, one run folder a worker.
- While designing, run one bench at one corner: `signoff sim signoff/ticstart.toml BENCH --corner tt`.
  A private configuration for block work can live under `build/dev/`, which is never committed.
- Limits are counts of periods or steps, never seconds of CPU.
- Before the corners count as closed, `make crossings` runs each block's shortest bench at the crossings of the ranges, outside CI; `doc/crossings.md` records its figures.
- The averaged model's bench (`benches/model.py`) runs its block simulations in a fixed pool of three ngspice processes, so give it three cores. A change to `models/ticstart_avg.va` needs `make models` before the bench sees it, and `make record` reruns the bench at every corner and prints the record's table.

## Files

- One subcircuit a file in `circuits/`, hand-written, with the reason for each size beside the device.
- Plain ngspice decks in `benches/`. Every figure is printed as `name = number`.
- Test inputs that we write go in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
- Never commit GDS, waveforms or extraction output.
- After a change to a layout script, run `make layout picture` and commit the picture (`doc/BLOCK.png`) and well-diode cell (`circuits/BLOCK_wells.spice`) that it rewrites, or `make layout-check` fails. A new layout script goes into the Makefile's `DRAWN` list, and into `DRAWN_WELLS` when it has wells of its own nets.
- Each design failure gets a short entry in `doc/failures.md`, with its cause and fix.
- A figure that is not met stays on `signoff/pending` with its best value and the reason.
- The datasheet's figures outside CI come from `make record`, `make plots` and `make sheet-runs`; `doc/datasheet.md` names the run of each.
