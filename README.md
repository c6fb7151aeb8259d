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
        domain                     hfs_ring: copy diodes and trim, cascoded
   (cells, decap)                  mirror, replica clamp, 5 starved split-load stages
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
| hfs_sense | analog/hfs_sense.spice | header (ten 4 um by 2.4 um PMOS units) and sense unit, NMOS source-follower level shifters, five-transistor OTA with a strong-inversion NMOS pair and a 72 um by 6 um PMOS load, PMOS cascode MC (72 um by 1.5 um), 1 pF compensation at gc; drawn by layout/hfs_sense.py |
| hfs_ring | analog/hfs_ring.spice | stacked copy diode whose lower device carries the four binary trim legs, cascoded NMOS copy mirror, PMOS starve line, replica copy clamp with its shunt and a 1.5 pF capacitor behind 19 kOhm, five split-load stages with 2 um by 2 um cap_cmim and graded bleeders (stage 4 at 1:1 with the bleeder diode, the others at 0.7 to 0.9), bleeder diode and its power-down switch, ring release; drawn by layout/hfs_ring.py |
| hfs_bias | analog/hfs_bias.spice | beta-multiplier reference (1:4 NMOS pair in weak inversion, rsil) with start-up, outputs iref, iota and iclp of 2 uA |
| hfs_squarer | analog/hfs_squarer.spice | self-biased, current-limited first inverter fed from an rppd replica, with twice the pull-down limit of the pull-up, then an inverter and a buffer |
| hfs_analog | analog/hfs_analog.spice | top netlist of the five blocks, included by the testbenches |
| hfs_counter | rtl/hfs_counter.sv | window counter: 16-cycle gate, 3-cycle gap, Gray ring counter with asynchronous clear, en synchronizer, 32-cycle hold-off, saturation at 255 |

In normal operation en is low. The bypass carries the domain, every analog block is powered down with its nodes at a rail, and flag and valid are low. When en rises, the bypass opens and the reference starts. The ring is held static for 2.0 to 2.7 us while the sense loop settles, and for 32 reference cycles no count is published. Windows then run back to back, and a new count and flag appear every 1.9 us. Stage 4's bleeder carries iref, 2 uA, and the other four carry 0.7 to 0.9 of it, graded so that as the copy rises tap rises alone at 0.7 of the onset, then out2 at 0.8, and the ring rests at logic levels with tap high. It runs once the copy passes stage 4's bleeder, with tap at full swing from the first cycle, so the untrimmed onset is ten times iref: 19.87 uA at tt on the extracted core. The trim sets the width of the lower copy diode, 19 fixed units and 0 to 15 switched against 27 units of mirror, so each code moves the onset by 1/27 of the untrimmed onset, and the onset rises with the code.

A hard short in the domain drives the header to its full current and the OTA saturates. Once the ring current passes 8.5 times iclp, a replica of the starve diode charges the clamp node and the shunt takes the rest of the copy from icopy, so the ring runs at its clamped frequency and the flag is raised with a count no lower than at 100 uA.

### Conditions of use

| Item | Value |
|---|---|
| vdd_dom capacitance | 1 nF at most, so that the header settles within the hold-off when en rises onto a present fault |
| domain current through the bypass, en low | 2 mA at most, with at most 30 mV of drop at every corner |
| domain current in test, en high | up to 100 uA measured, and a hard short is flagged |
| threshold | 4 |

### Schematic conventions

Every MOS is a kit subcircuit with its W, L and ng. Its junction areas and perimeters come from the kit's pre-layout estimate, which the sg13_lv subcircuits compute from W and ng when as and ad are left at zero. hfs_sense and hfs_ring are drawn, and every configuration simulates them from a capacitance-only extraction of their layout, so their netlists carry no estimated wire loads but do carry the layout's dummies. In hfs_bias, hfs_squarer and hfs_ctrl every net carries an estimated wire capacitance to vss (the cw_ capacitors), 1 to 5 fF for a net inside one device group and 7 to 12 fF for a line to many gates, and the nets between blocks carry 10 to 20 fF in hfs_analog. This follows from about 0.1 fF per um of Metal1 and Metal2 route over the run that the floor plan needs. Matched devices are separate instances, the drawn blocks' devices are written as the halves or fingers that the layout draws, and no subcircuit of the project carries m=.

### Layout

layout/hfs_sense.py and layout/hfs_ring.py are short KLayout scripts that place IHP's PCells one at a time and wire them by hand-coded paths, with the primitives that both use in layout/drawing.py. The header and sense units form one common-centroid row with MS at its centre and a dummy at each end. The OTA input pair, its load and the two followers are each drawn as halves or fingers in a common-centroid pattern. In the ring the lower copy diode, its trim legs and the mirror share one centroid in a 7 by 9 array of 1.5 um fingers with dummies around it, and the cascodes, the starve devices with the clamp replica, and the bleeder diode with its five bleeders each form a common-centroid group with dummies. The bleeders are two columns of halves on one pitch, mirrored, with the diode and stage 4's bleeder, the pair that sets the onset, at the same place beside the end dummies. The five stages are drawn alike, and their nodes carry 19.1 to 19.4 fF in the extraction. layout/rules.py measures the kit's rules LU.b and the wide-line spacing of Metal1 to TopMetal2 on both blocks, beside the kit's own deck. doc/hfs_sense.png (65.7 um by 95.4 um) and doc/hfs_ring.png (79.8 um by 74.7 um) are drawn from the GDS by layout/render.py (make layout-png).

## Results

The figures below come from the full `signoff run` of .ci/run on a clean clone at commit 868edf6, at the five corners of the table further down. hfs_sense and hfs_ring are simulated from the capacitance-only extraction of their layout (extracted core), and hfs_bias, hfs_squarer and hfs_ctrl from their schematics with estimated wire loads. No figure comes from a model yet.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Ring static with 8 uA sensed (cycles in 2 us) | at most 0 | 0 | every corner |
| Ring oscillating with 45 uA sensed (cycles in 2 us) | at least 4 | 36 | ff_hot |
| Onset sigma, 40 mismatch samples | at most 2 uA | 1.55 uA | ss_cold |
| Onset mean -3 sigma and +3 sigma, 40 samples | 8 to 40 uA | 13.18 to 29.25 uA | ss_cold, ff_cold |
| Ring frequency at 50 uA | at least 10 MHz | 19.75 MHz | ff_hot |
| Frequency monotonic from 45 to 100 uA | 1 | 1 | every corner |
| Header drop at 100 uA | at most 150 mV | 122.0 mV | ss_hot |
| Flag latency after a 4 to 50 uA step, at the worst window phase | at most 5 us | 4.04 us | ss_hot |
| Windows flagged at 4 uA | 0 | 0 | every corner |
| Flag, bench domain with its stuck-on NMOS | 1 | 1 | tt |
| Flag, bench domain without a fault | 0 | 0 | tt |
| Own analog current at 50 uA sensed | at most 60 uA | 43.9 uA | tt |
| Sense loop phase margin, 4 to 100 uA | at least 45 deg | 57.6 deg | ff_cold |
| Reference start-up after a 1 us ramp | at most 2 us | 0.98 us | ss_cold |
| Flag under a 100 Ohm hard short (own row) | 1 | 1 | every corner |
| Count under the short less the count at 100 uA (own row) | at least 0 | 81 | ss_cold |
| Copy error, 4 to 100 uA (own row) | at most 2% | 73.4% | ff_hot, 4 uA (unmet, pending) |
| Bypass drop at 2 mA, en low (own row) | at most 30 mV | 25.9 mV | ss_hot |
| Flag when en rises onto a 50 uA fault behind 1 nF (own row) | 1 | 1 | every corner |
| Analog current with en low, trim 0 and 15 (own row) | at most 100 nA | 51.5 nA | ff_hot |
| Drawn ring alone at a 5 uA copy (hfs_ring) | at least 10 MHz | 24.26 MHz | ff_hot |
| Drawn sense stage, header drop at 100 uA (hfs_sense) | at most 150 mV | 122.0 mV | ss_hot |

The onset rows take 40 samples at every corner. The corner means are 19.97 (tt), 17.83 (ss_cold), 17.68 (ss_hot), 23.25 (ff_cold) and 23.79 uA (ff_hot), inside the 16 to 24 uA design target. The model, logic and flow rows are not built yet, and the copy error is out of reach with this OTA. All of them are on the pending list, with the design targets still missed and the CI time.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

At tt and 50 uA the ring runs at 32.8 MHz, 52 cycles in the 1.6 us gate, and at 87.4 MHz at 100 uA (freq bench in CI); the domain bench counts 56 with its stuck-on NMOS. The first window after the monitor bench's 4 to 50 uA step counts only 10, because the header current still settles behind the domain's 1 nF then.

## Verification

The project's sign-off is `signoff`, a tool that the project needs and does not contain. `signoff run signoff/hardfaultsense.toml` runs every testbench of the configuration at the five corners, with 40 fixed-seed mismatch samples for the onset rows at every corner, and holds each figure to the specification's limits, which are copied unchanged into signoff/hardfaultsense.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also lists every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| make sim-typ | the whole monitor with the counter, at 1.2 V and 27 C, on the bench domain of standard cells with and without a stuck-on NMOS, printing flag and count |
| make test | the unit tests of the measurement scripts, then `signoff run` (what CI runs) |
| make corners | the monitor testbench at the five corners |
| make layout | the GDS of hfs_sense and hfs_ring from their scripts, with the project's own LU.b and wide-line spacing checks |
| make layout-png | doc/hfs_sense.png and doc/hfs_ring.png from the GDS |
| make mc | the onset at the five corners over 40 mismatch samples each |
| make mc-split | the onset sigma at ss_cold with mismatch on hfs_bias, hfs_sense or hfs_ring alone |
| make onset-rate | the onset at tt, ss_cold and ff_hot at 0.2 and 0.05 uA/us |
| make onset-trim | the onset at tt at trim codes 0, 7, 8, 9 and 15 |
| make latency-phase | the flag latency with the current step at eight phases of the window, at the five corners |
| make crossings | ring, freq, loop, startup and monitor at ss with 1.32 V, ff with 1.08 V and the passives at the opposite corner |
| make headroom | every OTA and copy-chain device's margin inside saturation, at the five corners |
| make ring-op | the ring started from an operating point at 45 uA, with a 10 ns and a 1 ns step limit |

### Set-up

On a fresh machine with the EDA tools and the IHP SG13G2 kit under PDK_ROOT, these two commands do all the set-up. The first runs the typical simulation, the second the tests.

```
.ci/setup && make sim-typ
.ci/run
```

.ci/setup installs make, python3 and git from Debian where they are missing, and fails if ngspice with its Icarus shim, Icarus Verilog, OpenVAF, KLayout, signoff or the kit can't be found.

## Documents

doc/design_review.rst holds the review table of the plan, with the testbench that covers each finding and its result. doc/design_notes.md keeps each design failure with its cause and fix, and doc/attempts/ the recorded attempts at rows that stay unmet.
