# Hacsa: 128 x 8 SRAM macro on SKY130

Hacsa is a synchronous single-port SRAM of 128 words by 8 bits, built from 6T cells on the
SKY130 kit's 1.8 V devices, for an automotive sensor-interface chip. It runs from 1.62 to 1.98 V
and from -40 to 125 C, with one access a clock cycle. A read is strobed by a fixed inverter
delay chain, and the margin that a fixed strobe costs is won back by a low-offset StrongARM
sense amplifier whose input pair is sized from the offset and split budget.

```
             A[6:2]        A[1:0]      CLK CE WE        D[7:0]
               |             |           |               |
        +------v-----+ +-----v------+ +--v-----------+   |
        | row latches| | col latches| | control      |   |
        | predecode  | | col decoder| | clock, WLEN, |   |
        | 2-4 + 3-8  | | 2-4, gated | | PCHB, WEN,   |   |
        +-----+------+ +-----+------+ | strobe chain |   |
              | WL[31:0]     | CS[3:0]+--+-----------+   |
        +-----v--------------|-----------|---------------|---+
        | NOR   | 32 x 32 array of 6T cells, 4 columns/bit   |
        | WL    | bit 0  | bit 1 | ...            | bit 7    |
        | drv   |--------+-------+----------------+----------|
        |       | periphery x 8: 4 bitline precharges,       |
        |       | data-line precharge, 4:1 column switch,    |
        |       | write driver, StrongARM SA, SR latch, Q    |
        +------------------------------|---------------------+
                                       v Q[7:0]
```

Pins: CLK, CE, WE, A[6:0], D[7:0], Q[7:0], VDD, VSS. The rising edge of CLK samples CE, WE, A
and D; Q holds through write and idle cycles.

## Results

RESULTS_TABLE

## Commands

    make          # the function bench at typical; prints its figures
    make test     # what CI runs: generated files, unit tests, the lock, signoff run on each configuration

`make test` fails on a verdict of SIGNOFF FAIL or SIGNOFF ERROR and prints signoff/pending, the
list of what is not met or not built yet. `signoff lock` compares signoff/hacsa.limits.toml
with the locked copy of the specification's rows where one stands beside the project, and says
N/A where none does. `.ci/run` installs what the checks use and calls
`make test`.

The project needs these tools on PATH: `signoff`, the sign-off command that judges every row of
signoff/hacsa.toml (its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with
libngspice, Python 3 with NumPy, GNU make, git, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the project

| Folder | What is in it |
|---|---|
| circuits/ | one SPICE subcircuit a block; hacsa_macro, hacsa_column, hacsa_row_decoder and hacsa_array_load are typed out by scripts/ and say so |
| benches/ | ngspice decks, the offset trim search (offset.py) and the function checker (check_function.py) |
| scripts/ | generators of the regular netlists and of the macro benches |
| signoff/ | hacsa.toml (the project's rows and benches), hacsa.limits.toml (the specification's rows), pending |
| tests/ | unit tests of the Python that measures; tests/cases holds their inputs |
| doc/ | design_notes.md (sizing and every design failure), design_review.rst (review findings and what covers them) |

## Run time

RUN_TIME
