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

The figures below come from `signoff sim signoff/legato.toml BENCH` runs
made on 2026-12-20 from the sources of this revision, at every corner (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 85 C;
cold: ss, 1.08 V, -40 C; fast: ff, 1.32 V, -40 C), all on the schematic
with estimated wire loads. No block is drawn yet and there is no model yet,
so no figure comes from an extracted layout or from the model. Each row
names the bench that made it. The limits are the specification's.

| Row | Bench | Limit | typ | Worst corner |
|---|---|---|---|---|
| Interstage gain, A and B | mdac_gain | 1.80 to 1.90 | 1.8485, 1.8496 | 1.8483 (cold) to 1.8499 (cold) |
| Gain over mismatch, 30 samples | mdac_gain | 1.80 to 1.90 | 1.8476 to 1.8512; no fit in samples 27 and 30 | typical only |
| Stage offset, input-referred, 30 samples | mdac_gain | 3 mV (project) | 3.25 mV (sample 13) | typical only |
| Settling error at 1.92 us | mdac_settle | 0.05 % | 0.0028 % | 0.0104 % (slow) |
| Loop phase margin | ota_loop | 60 deg | 69.7 deg | 66.9 deg (slow) |
| CMFB phase margin | ota_loop | 45 deg | 57.6 deg | 52.9 deg (fast) |
| Comparator offset sigma, 40 samples | comp_offset | 8 mV | 2.79 mV | typical only |
| Input-referred noise at 85 C, estimate | noise | 250 uV | 159.7 uV | 152.2 uV (slow, cold); no figure at fast |
| Output common mode settled after power-up | startup | 50 us | 31.6 us | 35.4 us (slow, cold) |
| Reconstructed word error | adc_convert | 1 LSB | 0.34 LSB | 0.39 LSB (slow); no figure at fast |
| Largest residue, of full scale | adc_convert | 1.0 | 0.974 | 0.974 (cold); no figure at fast |
| Control edge to phase edge | adc_convert | 5 ns (project) | 15 ns | 15 ns (typ); no figure at fast |
| Tracking switch Ron·C | sw_ron | 30 ns (project) | 0.7 ns | 12.9 ns (cold) |
| Summing-node switch Ron·C | sw_ron | 30 ns (project) | 1.0 ns | 16.9 ns (cold) |
| Supply power | adc_power (make power) | 40 uW | not measured | |

The OTA and CMFB draw 8.75 uA at typical (ota_loop), the clock generator
1.26 uA with bench loads (clkgen_timing), and the control logic 0.37 uA
while converting on the kit's cells (logic_smoke, typical only). These are
the block parts of the power budget. The whole-converter power bench has
not given a figure yet. At the fast corner the second part of adc_convert
stops with a timestep too small, so the converter's rows have no figure
there. Rows that are not met, and parts that are not built yet, are listed
in signoff/pending with their reasons.

adc_convert runs its thirteen conversions as two parts of 362 us of
transient each, side by side. One part costs about 53 minutes of CPU at
reltol = 1e-4 (about 8.8 s for each microsecond simulated), and a corner
took about 65 minutes of wall time on this machine with nine other simulations
sharing its eight cores. A whole CI run needs about 850 CPU-minutes, so it
is expected to take 105 to 115 minutes on 8 cores, well over the 30 that
CI aims at. It was not run whole before landing.

## 2 Use

Two commands do the work. `make` netlists the xschem cells, builds and
synthesises the logic, and runs adc_convert at the typical corner, printing
the decisions and words of each conversion. `make test` runs the Python and
logic tests, `signoff run` on every configuration in signoff/, and prints the
pending list.

The project needs these tools on the machine: the `signoff` command, ngspice
with XSPICE and d_cosim, xschem, Yosys with read_slang, Icarus Verilog and the
IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in signoff/pending. `.ci/run` installs the Python
packages and calls `make test`.

## 3 Tree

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
