# hardfaultsense

hardfaultsense is an on-die quiescent-current monitor for one gated power domain of a microcontroller on IHP SG13G2. During test, a triode PMOS header supplies the domain, and a matched sense PMOS copies the header current at one tenth into a current-starved, split-load ring oscillator of five stages. A bleeder in each stage's load absorbs a trimmed reference current, so the ring stays static until the domain draws more than an onset of about 20 uA. Above the onset the ring runs at a frequency close to proportional to the excess current. A window counter counts ring cycles over 16 cycles of the 10 MHz reference clock and raises the fault flag when the count reaches its threshold, so a stuck-on fault in the domain is flagged while ordinary leakage is not.

The supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C. The analog blocks are hand-written SPICE on sg13_lv_nmos, sg13_lv_pmos, rppd, rsil and cap_cmim, and the window counter is SystemVerilog.

## Block diagram

```
 vdd ──┬────────────────┬───────────────┐           vdda ── hfs_bias ── iref, iota, iclp
       │                │               │
   header MH        sense MS        bypass MBY
   (10 units)       (1 unit)        (hfs_ctrl)
       │                │ sd            │
 vdd_dom ──┬── level shift ── OTA ── gc ── cascode MC ── icopy
           │                                              │
        domain                              hfs_ring: copy mirror, clamp,
   (cells, decap)                           5 starved split-load stages
                                                          │ tap
                     en ── hfs_ctrl ── pd, pdb      hfs_squarer ── ring_clk
                                                          │
             clk_ref, rst_n, threshold ── hfs_counter ── count[7:0], flag, valid
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | domain supply, sources of the header, the sense PMOS and the bypass |
| vdda | supply | the monitor's own analog supply, at the level of vdd |
| vss | ground | |
| vdd_dom | output | supply of the gated domain, the header's drain |
| en | input | 1 selects test (bypass off, monitor biased), 0 powers the monitor down and turns the bypass on |
| trim[3:0] | input | onset trim, binary, code 8 is the untrimmed onset |
| clk_ref | input | 10 MHz reference clock |
| rst_n | input | asynchronous reset of the counter, active low |
| threshold[7:0] | input | count at and above which flag is raised (4 in every testbench) |
| count[7:0] | output | ring cycles in the last complete window, saturating at 255 |
| flag | output | count >= threshold in the last complete window |
| valid | output | a complete window has ended since the hold-off |

vdd and vdda are separate pins so that the sensed copy, which flows from vdd through the sense PMOS, stays out of the monitor's own current. They are tied together on the chip.

## Design

| Block | File | Content |
|---|---|---|
| hfs_sense | analog/hfs_sense.spice | header (ten 4 um by 2.4 um PMOS units) and sense unit, NMOS source-follower level shifters, five-transistor OTA with a strong-inversion NMOS pair, PMOS cascode MC, 1 pF compensation at gc |
| hfs_ring | analog/hfs_ring.spice | copy diode and NMOS mirror, copy clamp, PMOS starve line, five split-load stages with 2 um by 2 um cap_cmim, bleeder diode with four binary trim legs and its power-down switch |
| hfs_bias | analog/hfs_bias.spice | beta-multiplier reference (1:4 NMOS pair in weak inversion, rsil) with start-up, 2 uA outputs iref, iota and iclp |
| hfs_squarer | analog/hfs_squarer.spice | self-biased, current-limited first inverter fed from an rppd replica, inverter and buffer |
| hfs_ctrl | analog/hfs_ctrl.spice | en buffer, pd and pdb drivers, bypass MBY (500 um by 0.3 um) and its gate driver on vdd |
| hfs_analog | analog/hfs_analog.spice | top netlist of the five blocks, included by the testbenches |
| hfs_counter | rtl/hfs_counter.sv | window counter: 16-cycle gate, 3-cycle gap, Gray ring counter with asynchronous clear, en synchronizer, 32-cycle hold-off, saturation at 255 |

In normal operation en is low. The bypass carries the domain, every analog block is powered down with its nodes at a rail, and flag and valid are low. When en rises, the bypass opens and the reference starts. The ring is held static for 1.9 to 3.0 us while the sense loop settles, and for 32 reference cycles no count is published. Windows then run back to back, and a new count and flag appear every 1.9 us. The onset at trim code 8 is ten times the bleeder current of 2 uA. Each trim step moves the bleeder-diode width by 0.15 um, under 4% of the onset.

A hard short in the domain drives the header to its full current. The OTA saturates, the clamp in hfs_ring limits the copy near nine times iclp, and the ring runs at its highest frequency, so the flag is raised with a count no lower than at 100 uA.

### Conditions of use

| Item | Value |
|---|---|
| vdd_dom capacitance | 1 nF at most, so that the header settles within the hold-off when en rises onto a present fault |
| domain current through the bypass, en low | 2 mA at most, with at most 30 mV of drop at every corner |
| domain current in test, en high | up to 100 uA measured, and a hard short is flagged |
| threshold | 4 |

### Schematic conventions

Every MOS is a kit subcircuit with its W, L and ng. Its junction areas and perimeters come from the kit's pre-layout estimate, which the sg13_lv subcircuits compute from W and ng when as and ad are left at zero. Every net inside a block carries an estimated wire capacitance to vss (the cw_ capacitors): 1 to 5 fF for a net inside one device group, 7 to 12 fF for a line that runs along the ring or to many gates, and 10 to 20 fF for a net between blocks, in hfs_analog. This follows from about 0.1 fF per um of Metal1 and Metal2 route over the run that the core's floor plan needs. Matched devices are separate instances, and no subcircuit of the project carries m=.

## Results

The figures below come from the full `signoff run` of .ci/run on a clean clone at commit d5178d7, on the schematic with estimated wire loads and junction areas, at the five corners of the table further down. No figure comes from an extracted layout or from a model yet.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Ring static with 8 uA sensed (cycles in 2 us) | at most 0 | 0 | every corner |
| Ring oscillating with 45 uA sensed (cycles in 2 us) | at least 4 | 40 | ff_hot |
| Onset sigma, 40 mismatch samples | at most 2 uA | 1.17 uA | ss_cold |
| Onset mean -3 sigma and +3 sigma, 40 samples | 8 to 40 uA | 13.41 to 19.79 uA | tt |
| Ring frequency at 50 uA | at least 10 MHz | 21.5 MHz | ff_hot |
| Frequency monotonic from 45 to 100 uA | 1 | 1 | every corner |
| Header drop at 100 uA | at most 150 mV | 122.0 mV | ss_hot |
| Flag latency after a 4 to 50 uA step | at most 5 us | 2.35 us | ss_hot |
| Windows flagged at 4 uA | 0 | 0 | every corner |
| Flag, bench domain with its stuck-on NMOS | 1 | 1 | tt |
| Flag, bench domain without a fault | 0 | 0 | tt |
| Own analog current at 50 uA sensed | at most 60 uA | 39.8 uA | tt |
| Sense loop phase margin, 4 to 100 uA | at least 45 deg | 53.4 deg | ff_cold |
| Reference start-up after a 1 us ramp | at most 2 us | 0.98 us | ss_cold |
| Flag under a 100 Ohm hard short (own row) | 1 | 1 | every corner |
| Count under the short less the count at 100 uA (own row) | at least 0 | 54 | ss_hot |
| Copy error, 4 to 100 uA (own row) | at most 2% | 137.4% | ff_hot, 4 uA (unmet, pending) |
| Bypass drop at 2 mA, en low (own row) | at most 30 mV | 25.9 mV | ss_hot |
| Flag when en rises onto a 50 uA fault behind 1 nF (own row) | 1 | 1 | every corner |
| Analog current with en low, trim 0 and 15 (own row) | at most 100 nA | 60.1 nA | ff_hot |

The onset rows take their 40 samples at tt (and the sigma at ss_cold), as the locked rows are written. make mc runs the same 40 samples at every corner, outside CI. There mean minus and plus 3 sigma span 11.61 to 16.48 uA at ss_hot, 15.18 to 22.22 uA at ss_cold, 16.68 to 26.11 uA at ff_cold and 11.99 to 22.47 uA at ff_hot, and the sigma is at most 1.75 uA (ff_hot). The model, logic and flow rows are not built yet, and the copy error is out of reach with this OTA. All of them are on the pending list.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

At tt the monitor counts 17 ring cycles a window at 50 uA and 96 at 100 uA, and the ring runs at 24.6 MHz at 50 uA and 59.0 MHz at 100 uA (monitor, hardshort and freq benches, single runs at tt outside CI).

## Verification

The project's sign-off is `signoff`, a tool that the project needs and does not contain. `signoff run signoff/hardfaultsense.toml` runs every testbench of the configuration at the five corners, with 40 fixed-seed mismatch samples for the onset rows at tt and ss_cold, and holds each figure to the specification's limits, which are copied unchanged into signoff/hardfaultsense.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also lists every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| make sim-typ | the whole monitor with the counter, at 1.2 V and 27 C, on the bench domain of standard cells with and without a stuck-on NMOS, printing flag and count |
| make test | the unit tests of the measurement scripts, then `signoff run` (what CI runs) |
| make corners | the monitor testbench at the five corners |
| make mc | the onset at the five corners over 40 mismatch samples each |
| make onset-rate | the onset at tt at 0.2 and 0.05 uA/us |
| make ring-op | the ring started from an operating point at 45 uA, with a 10 ns and a 1 ns step limit |

### Set-up

On a fresh machine with the EDA tools and the IHP SG13G2 kit under PDK_ROOT, these two commands do all the set-up. The first runs the typical simulation, the second the tests.

```
.ci/setup && make sim-typ
.ci/run
```

.ci/setup installs make, python3 and git from Debian where they are missing, and fails if ngspice with its Icarus shim, Icarus Verilog, signoff or the kit can't be found.

## Documents

doc/design_review.rst holds the review table of the plan, with the testbench that covers each finding and its result. doc/design_notes.md keeps each design failure with its cause and fix, and doc/attempts/ the recorded attempts at rows that stay unmet.
