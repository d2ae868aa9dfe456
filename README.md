# DUBLO

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. It starts from a 0.6 V harvester
rail (VDDC) before any regulator is up, and gives the carrier of a duty-cycled 2.4 GHz transmitter
on a battery-less tag. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of
a lumped 9 nH coil (Q = 10, off the macro). A 5-bit MIM bank trims the frequency, and buffers, a CML
divide-by-2 and a TSPC divide-by-4 on the regulated rail (VDDB) give the carrier and an f/8 test
output.

```
 VDDC 0.6 to 0.9 V
   |
 dublo_feed ........ 100 ohm feed resistor, 10.9 pF centre-tap decoupling
   |
   CT ---- coil centre tap (off-macro, 9 nH differential, Q = 10)
          +----+----+
   TP ----+---------+---- TN
   |  dublo_core ..... nfet_01v8_lvt pair, 5-bit MIM bank (TRIM[4:0] at VDDB levels),
   |                   3 fixed MIM units, gate drivers on VDDB, off-state bias on VDDC
   |                     |
 dublo_buffer         dublo_buffer ...... VDDB 1.62 to 1.98 V
   |                     |
 CLKP                  CLKN ---> transmitter
   +----------+----------+
              |
         dublo_div2 ..... resistive-load CML master-slave /2
              | QP
         dublo_buffer ... CML to CMOS
              |
         dublo_div4 ..... two TSPC /2 flops and the F8 driver
              |
             F8 ......... f/8, about 305 MHz, to the tester
```

## Results

RESULTS

## Ports

| Pin | Direction | Level |
|---|---|---|
| TP, TN, CT | analog | the coil's ends and centre tap |
| TRIM0 to TRIM4 | input, static | 0 or VDDB; TRIM4 is the MSB |
| CLKP, CLKN | output | 0 to VDDB carrier, in phase with TP and TN |
| F8 | output | 0 to VDDB at f/8 |
| VDDC | supply | 0.6 to 0.9 V core rail |
| VDDB | supply | 1.62 to 1.98 V buffer and divider rail |
| VSS | ground | |

With VDDB absent, every trim switch is off (code 0) and the off switches are still biased at VDDC.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the five leaf blocks, one hand-written SPICE subcircuit each |
| `src/` | the top level `dublo.spice` and the coil fixture `coil.spice` |
| `tb/` | ngspice testbenches, one per row, and `fixture.spice` around the whole macro |
| `dublo/` | production trim, F8 period measurement, Leeson estimate, sweep cases |
| `signoff/` | `dublo.toml`, the locked `dublo.limits.toml`, and `pending` |
| `tests/` | pytest tests, `cases/` (inputs written here), `faults/` (planted bugs) |
| `doc/` | `design_review.rst` and `failures.rst` |

## Tools and commands

The sign-off tool `signoff` is required and is not part of this repository. Only a run whose last
line is `SIGNOFF PASS` is signed off. While any row or part stands in `signoff/pending` the verdict
is `SIGNOFF OPEN`.

- Main job: `make check` runs the tests and then `signoff run signoff/dublo.toml` whole.
- Tests alone: `make test` (`python3 -m pytest -q tests`).
- CI runs `.ci/run`, which installs numpy, scipy and pytest, runs `make check`, prints
  `signoff/pending` and fails on `SIGNOFF FAIL`.

Other targets, each through `signoff sim` on the schematic:

| Target | What it runs |
|---|---|
| `make typ` | whole circuit at tt, 27 C, VDDC = 0.7 V, code 16 |
| `make start CORNER=ss TEMP=0 VDDC=0.6` | the start-up bench at one corner (tt, ss or ff) |
| `make trim CORNER=ff TEMP=70` | the production trim on the simulated die, and the check of its code |
| `make sweep`, `make cases` | the 32-code sweep at every corner, and the test cases written from it |
| `make pex`, `make model`, `make datasheet` | not built yet; each exits with an error |

There is no synthesizable logic in DUBLO. The trim pins are static, the dividers are transistor
circuits and the production trim is Python on the tester, so the specification's logic checks
(self-checking bench, reset test, OpenROAD flow) have nothing to judge.

The Python code uses numpy and scipy, with pytest for the tests.
