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

Every figure below comes from one run: `.ci/run` on a clean clone of the first cut
(`signoff run signoff/dublo.toml`, 2026-12-25), on the schematic netlists of all five blocks with
estimated wire loads. Nothing is extracted yet. The corners are tt (27 C, VDDC 0.7 V, VDDB 1.8 V),
ss_cold (0 C, 0.6 V, 1.62 V, resistors and capacitors high) and ff_hot (70 C, 0.9 V, 1.98 V,
resistors and capacitors low). The start-up row has 8 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Start-up t90 at 0.6 V, code 31 | at most 50 ns | 25.5 ns | ss_cold, sample 7 | 14.0 to 25.5 ns | met |
| Amplitude at 0.6 V, code 31 | at least 0.4 V | 0.920 V | ss_cold | 0.920 to 1.014 V | met |
| Frequency at code 16, tt | 2.38 to 2.50 GHz | 2.434 GHz | tt | | met |
| Error after trim | within 0.5% | 0.114% | tt | -0.097% to 0.114% | met |
| Untrimmed error at code 16 (reported) | | | | -1.72% to 1.35% | stretch |
| Largest trim step | at most 0.6% | 0.518% | ss_cold | 0.304% to 0.518% | met |
| Smallest trim step | at least 0.05% | 0.258% | ff_hot | 0.258% to 0.386% | met |
| Crossing code of 2.44 GHz | 1 to 30 | 20.7 | ff_hot | 12.2 to 20.7 | met |
| Pushing, 0.6 to 0.9 V, tt | at most 200 MHz/V | 52.4 MHz/V | tt | | met |
| Tank cycles per F8 cycle, code 0 | 7.99 to 8.01 | 8.0001 | tt | 8.0000 to 8.0001 | met |
| Core power, tt | at most 1.4 mW | 1.168 mW | tt | | met |
| Total power, tt | at most 7.5 mW | 3.735 mW | tt | | met |
| Buffer loop phase margin | at least 45 deg | 69.8 deg | ss_cold | 69.8 to 89.9 deg | met |
| Buffer bias settling after the VDDB ramp | at most 100 ns | 1.8 ns | ss_cold | 0 to 1.8 ns | met |
| Phase noise at 1 MHz, Leeson estimate | at most -105 dBc/Hz | -119.1 dBc/Hz | ss_cold | -122.9 to -119.1 dBc/Hz | stretch, met |
| Oscillation at 0.5 V, tt, code 16 | at least 0.1 V | 9e-9 V | tt | | stretch, missed |
| Model against transistors | at most 1% | | | | not built, pending |
| Peak device voltage, code 0 (project row) | at most 1.95 V | 1.715 V | ff_hot | 1.025 to 1.715 V | met |
| On-switch gate drive, code 31 (project row) | at most 1.98 V | 1.876 V | ff_hot | 1.462 to 1.876 V | met |

The verdict of that run is SIGNOFF OPEN. The model row is open because the model is not built.
At 0.5 V the core does not start at code 16 (it does at code 0), which misses the stretch row.
The phase-noise figure is an estimate from `.noise` at the operating point, not a periodic noise
analysis. Both planted faults were caught in the same run. The open items are listed in
`signoff/pending`.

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

With VDDB absent, every trim switch is meant to be off (code 0), with the off switches still biased
at VDDC. That start has not been simulated yet and is listed in `signoff/pending`.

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
