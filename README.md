# legato-radix

legato-radix is a 10-bit, 20 kS/s cyclic ADC hard macro for IHP SG13G2. It
reads out a battery-powered sensor, draws under 40 uW and needs no
calibration reference. A flip-around MDAC with a residue gain of 1.85 is
served by one two-stage Miller OTA, and a StrongARM comparator makes one
decision per clock cycle. Twelve raw decisions are weighted digitally, with
weights that a blind least-squares calibration finds from the decisions
alone.

```
            VINP/VINN  VREFP/VREFN  VCM   IBIAS
                |           |        |      |
          +-----v-----------v--------v------v----------------+
          |  bottom-plate transmission-gate switches         |
          |  cap array A (17 Cs + 20 Cf)   cap array B       |        +-----------+
          |        \__________ OTA + SC CMFB __________/------+--res-->| StrongARM |--y-->
          +------------------^-------------------------------+        +-----------+   |
                             | switch enables, decision latches                      |
CLK -->[ non-overlap clock generator + switch drivers ]<-- modes --[ control logic ]<-+
                 |  PH1, PH2                                        |                |--> D[11:0]
                 +------------------------------------------------->+----------------+
```

## 1 Results

The figures below come from the CI run of this revision (`bash .ci/run` on a
clean clone, which runs `signoff run signoff/legato.toml`) made on
2026-12-21, at every corner (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 85 C;
cold: ss, 1.08 V, -40 C; fast: ff, 1.32 V, -40 C), all on the schematic with
estimated wire loads. No block is drawn yet and there is no model yet, so no
figure comes from an extracted layout or from the model. The noise figures
at typ, slow and cold come from the previous revision's runs of the same
bench and circuits, because the run gives the row no figure while the fast
corner has none. The limits are the specification's, except those marked as
the project's own.

| Row | Bench | Limit | typ | Worst corner |
|---|---|---|---|---|
| Interstage gain, A and B | mdac_gain | 1.80 to 1.90 | 1.8497, 1.8495 | 1.8493 (fast, B) |
| Gain over mismatch, 30 samples | mdac_gain | 1.80 to 1.90 | 1.8486 to 1.8505 | typical only |
| Stage offset, input-referred, 30 samples | mdac_gain | 3 mV (project) | 2.16 mV (sample 15) | typical only |
| Settling error at 1.92 us | mdac_settle | 0.05 % | 0.0028 % | 0.0104 % (slow) |
| Loop phase margin | ota_loop | 60 deg | 69.7 deg | 66.9 deg (slow) |
| CMFB phase margin | ota_loop | 45 deg | 57.6 deg | 52.9 deg (fast) |
| Comparator offset sigma, 40 samples | comp_offset | 8 mV | 2.79 mV | typical only |
| Input-referred noise at 85 C, estimate | noise | 250 uV | 159.7 uV | 152.2 uV (slow, cold); no figure at fast |
| Reconstructed word error | adc_convert | 1 LSB | 0.21 LSB | 0.08 LSB (fast) |
| Largest residue, of full scale | adc_convert | 1.0 | 0.974 | 0.974 (cold) |
| Output common mode settled after power-up | adc_convert | 50 us | 33.1 us | 40.8 us (slow) |
| Control edge to phase edge | adc_convert | 5 ns (project) | 15.0 ns | 12.8 ns (fast) |
| Supply power at 20 kS/s | adc_power | 40 uW (stretch 20) | 12.18 uW | typical only |
| Tracking switch Ron·C | sw_ron | 30 ns (project) | 0.7 ns | 12.9 ns (cold) |
| Summing-node switch Ron·C | sw_ron | 30 ns (project) | 1.0 ns | 16.9 ns (cold) |

The supply power splits into 10.35 uW from VDD (OTA, CMFB, comparator and
clock generator), 1.2 uW for the bias current, 0.11 uW of reference and VCM
charge and 0.53 uW for the control logic on the kit's cells. The noise
estimate comes from a bench whose OTA is not at its working point at 85 C,
so it reads low. The operating point of sw_ron converged only through
ngspice's transient fallback. Both planted faults (a capacitor unit count
and a compensation slip) failed their rows in the run. Every row that is not
met, and every part that is not built yet, is listed in signoff/pending with
its reason.

## 2 Run time

The cost of each bench is given in the following table, as CPU time in the
CI run above where the bench prints it, and otherwise from single runs at
typ on this machine with other simulations sharing its eight cores.
adc_convert runs its parts side by side, each part from its own supply ramp:
three parts at typ (three, two and two conversions) and two at the other
corners (three conversions, then the over-range pair).

| Bench | CPU a run | Runs in CI | CPU-minutes in CI |
|---|---|---|---|
| adc_convert | 26 to 29 min a part of three conversions, 18 to 20 min a part of two | typ 3 parts, others 2 | 207 |
| mdac_gain | 65 s | 4 corners, 30 samples, 4 fault runs | 41 |
| adc_power | 1176 s (analog 660 s, logic 516 s) | 1 | 20 |
| comp_offset | 20 s a sample | 40 samples | 14 |
| ota_loop | 36 s | 4 corners, 4 fault runs | 5 |
| mdac_settle | 26 s | 4 | 2 |
| noise | 6 s | 4 | 0.4 |
| sw_ron | 2 s | 4 | 0.1 |
| clkgen_timing | 33 s | none, no row uses it | 0 |

The whole `.ci/run` took 45 minutes of wall time on a clean clone on this
8-core machine, with 316 CPU-minutes of user time. That is over the 30
minutes that CI aims at and the 220 CPU-minutes of the budget, and at the
same rate it would take about 158 minutes on a 2-core machine, over the 120
minutes that CI allows. The whole converter costs about 9 s of CPU for each
microsecond simulated at reltol = 1e-4, so a conversion costs about 7
CPU-minutes. The tolerance levers that the budget counts on
stopped the simulator at some corner (design note 4.5), and the faster clock
generator of the project's own gates is not in use yet (design note 3.3).

## 3 Use

Two commands do the work. `make` netlists the xschem cells, builds and
synthesises the logic, and runs adc_convert at the typical corner, printing
the decisions and words of each conversion. `make test` runs the Python and
logic tests, `signoff run` on every configuration in signoff/, and prints the
pending list.

The project needs these tools on the machine: the `signoff` command, ngspice
with XSPICE and d_cosim, xschem, Yosys with read_slang, Icarus Verilog and the
IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off and is
not part of this repository. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending. `.ci/run` installs the Python
packages and calls `make test`.

## 4 Tree

The source tree is laid out as the following table shows.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: switches, capacitor array, OTA, CMFB, comparator, clock generator |
| netlist/ | hand-written SPICE above the leaves: legato_mdac and legato_adc |
| benches/ | ngspice testbenches, one a file, with shared harness parts in include/ |
| meas/ | measurements that the benches' post scripts and command benches run |
| rtl/ | control logic in SystemVerilog |
| flow/ | synthesis script for the kit's standard cells |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Python and logic tests, test cases and planted faults |
| doc/ | design review and design notes |
