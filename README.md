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

RESULTS_TABLE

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
