# lutile

lutile is a standard-cell library for SKY130 and the Rust tool that draws it. The cells are
precharged differential cascode voltage switch (DCVS) gates, a return-to-zero flip-flop and
support cells, meant for a pipelined adder whose supply current repeats every clock cycle
whatever the data. Each cell is generated from one source file under `cells/`, and every view
(Magic, GDS, LEF, CDL, Verilog, Liberty) is written from it.

## Set-up

On a fresh machine, from the repository's root:

| step                 | command        |
|----------------------|----------------|
| build the library    | `make`         |
| pass the tests       | `make check`   |

`make` builds the tool, writes every view into `build/` and characterises the cells at the
three corners (`make char`). `make check` does the same, places and routes the adder block
(`make block`), times it at the three corners against the specification's block rows
(`make blocksta`), runs the unit tests and then `signoff run signoff/lutile.toml`. `.ci/run`
installs what is missing and runs `make check`.
`make views` copies the generated LEF, Verilog, Liberty and datasheets into the repository.

## Tools

The project needs the following on the machine.

| tool                          | use                                                    |
|-------------------------------|--------------------------------------------------------|
| `signoff`                     | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and the specification rows |
| cargo and rustc               | the lutile tool                                        |
| Magic, Netgen, KLayout, ngspice | run by `signoff`                                     |
| ngspice                       | the characterisation (`make char`)                     |
| OpenROAD and KLayout          | the adder block (`make block`) and its timing with OpenRCX and OpenSTA (`make blocksta`) |
| Icarus Verilog and ngspice    | run by the unit tests: lu_rzdff_1's model and schematic, and the adder block, also with the SDF delays of ss and ff that `make blocksta` writes |
| Yosys                         | read by the unit test that compares function precedence with Liberty's |
| the SKY130 kit in `$PDK_ROOT` | rules, device models and the comparison cells          |

Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending` with its reason. A unit test case
that fails on the present design stays in as a listed miss in `tests/misses`, with its reason,
and `.ci/run` prints that list beside `signoff/pending`.

The tool uses the crates `gds21` (GDS), `lef21` (LEF), `clap`, `serde`, `toml` and `chrono`.

## Layout of the repository

| path           | contents                                                      |
|----------------|---------------------------------------------------------------|
| `src/`         | the lutile crate                                              |
| `cells/`       | one source per cell: circuit and layout recipe                |
| `lef/`, `verilog/`, `lib/` | committed views, written by `make views`          |
| `benches/`     | ngspice decks: sizing runs, the flip-flop's load and clock-slew sweep (`make dffdrive`), and the charge and rzhold benches, which `lutile decks` writes |
| `flow/block/`  | OpenROAD and KLayout scripts of the adder block, its SDC and its timing script |
| `signoff/`     | sign-off configuration, locked limits and the pending list    |
| `tests/`       | unit tests, test inputs (`cases/`), tool output kept as test input (`fixtures/`), fault patches (`faults/`) and the listed misses (`misses`) |
| `doc/`         | specification, sizing, design review and the cell datasheets (`doc/cells/`) |

## Commands

```
lutile cell NAME -o DIR      every view of one cell, and lu_site.lef
lutile cell all -o DIR       every cell that has a source
lutile lib -o DIR            Liberty files of the three corners, without timing
lutile char -o DIR           Liberty files characterised on the extracted cells, the Verilog
                             views' specify blocks and, with --datasheets DIR, the datasheets
lutile block CASE -o DIR     structural Verilog of the adder that CASE describes
lutile cellpair [DIR]        capacitance mismatch of the true/complement net pairs of the
                             extracted dual-rail cells
lutile charge WAVE --log LOG ...
                             per-cycle supply charge of an ngspice current waveform, in the
                             window that the deck's output LOG states
lutile skew LOG              clock skew that the rzhold bench's receiving flip-flops tolerate
lutile margins --corner C    charge-sharing droop, shortest clock phases and longest high
                             phase of the extracted clocked cells at one corner
lutile decks [-o DIR]        the charge and rzhold bench decks, into benches/
lutile sweep POINTS --slew S --load L
                             largest load and slowest clock slew at which the flip-flop's Q
                             rises at each corner, from the points that make dffdrive writes
lutile blocksta [DIR] --corner C [--limits FILE]
                             setup and hold slack, clock skew and limit violations of the
                             routed block at one corner; with --limits, judged against the
                             specification's block rows (make blocksta, in make check)
```

`lutile --help` and `lutile COMMAND --help` give every option.

A bad cell source stops with a message that names the file and the fault, and nothing is
written for that cell.
