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
| hfs_bias | analog/hfs_bias.spice | beta-multiplier reference (1:4 NMOS pair in weak inversion, rsil of 64 equal segments) with start-up, outputs iref, iota and iclp of 2 uA; drawn by layout/hfs_bias.py |
| hfs_squarer | analog/hfs_squarer.spice | self-biased, current-limited first inverter fed from an rppd replica of 30 equal segments, with twice the pull-down limit of the pull-up, then an inverter and a buffer; drawn by layout/hfs_squarer.py |
| hfs_ctrl | analog/hfs_ctrl.spice | en buffer, pd and pdb drivers, the bypass PMOS (500 um by 0.3 um in 50 fingers) and its gate driver on vdd; drawn by layout/hfs_ctrl.py |
| hfs_analog | analog/hfs_analog.spice | top netlist of the five blocks, included by the testbenches |
| hfs_counter | rtl/hfs_counter.sv | window counter: 16-cycle gate, 3-cycle gap, Gray ring counter with asynchronous clear, en synchronizer, 32-cycle hold-off, saturation at 255 |
| model | model/hfs_model.py | copy, onset, ring frequency with the clamp, count and count error as functions of sensed current, supply and temperature for each process, with parameters fitted from the block simulations of model/model_bench.py on a grid of supply and temperature (model/fit.json, written by make model) |
| counter testbench | tests/logic/ | self-checking testbench around the model, Icarus reset test, and the runner of the logic bench |
| counter flow | flow/ | the ihp-sg13g2 stock OpenROAD flow on hfs_counter (config.mk, hfs_counter.sdc) and the timing of the routed design at the slow and fast corners (run_flow.py) |

In normal operation en is low. The bypass carries the domain, every analog block is powered down with its nodes at a rail, and flag and valid are low. When en rises, the bypass opens and the reference starts. The ring is held static for 2.0 to 2.7 us while the sense loop settles, and for 32 reference cycles no count is published. Windows then run back to back, and a new count and flag appear every 1.9 us. Stage 4's bleeder carries iref, 2 uA, and the other four carry 0.7 to 0.9 of it, graded so that as the copy rises tap rises alone at 0.7 of the onset, then out2 at 0.8, and the ring rests at logic levels with tap high. It runs once the copy passes stage 4's bleeder, with tap at full swing from the first cycle, so the untrimmed onset is ten times iref: 19.72 uA at tt on the extracted core (onset bench, nominal). The trim sets the width of the lower copy diode, 19 fixed units and 0 to 15 switched against 27 units of mirror, so each code moves the onset by 1/27 of the untrimmed onset, and the onset rises with the code.

The window counter counts ring_clk from the second edge after the gate rises to the second edge after it falls, through the gate's two-flop synchronizer, and takes the Gray count into the reference domain one reference cycle after the gate falls. A ring faster than 20 MHz is counted over the whole 1.6 us, and a slower one loses the edges that come after the read, up to two: the count is floor(f T) with T = 1.6 us - max(0, 2/f - 100 ns), within one count. From 45 to 100 uA sensed the ring runs above 19 MHz at every corner.

A hard short in the domain drives the header to its full current and the OTA saturates. Once the ring current passes 8.5 times iclp, a replica of the starve diode charges the clamp node and the shunt takes the rest of the copy from icopy, so the ring runs at its clamped frequency and the flag is raised with a count no lower than at 100 uA.

### Conditions of use

| Item | Value |
|---|---|
| vdd_dom capacitance | 1 nF at most, so that the header settles within the hold-off when en rises onto a present fault |
| domain current through the bypass, en low | 2 mA at most, with at most 30 mV of drop at every corner |
| domain current in test, en high | up to 100 uA measured, and a hard short is flagged |
| supply slew during a measurement | at most 10 mV/us for a sustained ramp, so that 1 nF of domain decoupling draws at most 10 uA through the header, inside the onset's margin over a 4 uA domain; a 50 mV rise at 20 mV/us can flag a window, depending on the window's phase |
| en at power-up | en rises once vdd and vdd_dom have settled, because with en high while the supply ramps the domain's decoupling charges through the header and the first windows can be flagged on a quiet domain |
| threshold | 4 |

### Schematic conventions

Every MOS is a kit subcircuit with its W, L and ng. Its junction areas and perimeters come from the kit's pre-layout estimate, which the sg13_lv subcircuits compute from W and ng when as and ad are left at zero. Every block is drawn, and every configuration simulates it from a capacitance-only extraction of its layout, so the block netlists carry no estimated wire loads but do carry the layout's dummies. The nets between blocks carry estimated wire loads of 10 to 20 fF in hfs_analog until a top level is drawn, from about 0.1 fF per um of Metal1 and Metal2 route over the run that the floor plan needs. Matched devices are separate instances, the drawn blocks' devices are written as the halves or fingers that the layout draws, and no subcircuit of the project carries m=. The segment chains of the two resistors (xrsil1 to xrsil64 in hfs_bias, xrrep1 to xrrep30 in hfs_squarer) are regular lists typed out to match the drawn segments.

The extraction splits every multi-finger device into one instance a finger and adds many coupling capacitors of under 0.1 fF, which together more than doubled the time of a whole-monitor run. The whole monitor's configuration therefore simulates hfs_bias, hfs_squarer and hfs_ctrl from their extraction reduced by layout/reduce_extraction.py (make reduced): fingers in parallel become one device of ng fingers with their junction areas summed net by net, and coupling capacitors under 0.1 fF are dropped, 1 to 2% of each block's capacitance. Signoff checks that the reduced netlist still matches the schematic. hfs_sense and hfs_ring are simulated from signoff's own extraction, and each drawn block's own configuration from its full extraction. The configuration also sets KLU as ngspice's solver, which takes the extracted netlists in about half the time of SPARSE; the model bench's .noise deck sets SPARSE for itself, since KLU breaks .noise in this ngspice.

### Layout

Each block is drawn by a short KLayout script of its own (layout/hfs_sense.py, hfs_ring.py, hfs_bias.py, hfs_squarer.py and hfs_ctrl.py) that places IHP's PCells one at a time and wires them by hand-coded paths, with the primitives that they share in layout/drawing.py. Every matched device is placed under its schematic name, which the GDS keeps as a property of the instance.

The header and sense units form one common-centroid row with MS at its centre and a dummy at each end. The OTA input pair, its load and the two followers are each drawn as halves or fingers in a common-centroid pattern, and the follower sinks as halves in A B B A order at the middle of the sink row, with the tail and its diode outside them. The header row's tie and the vdd_dom line carry the hard-short current, 0.73 mA at ff_cold, and are sized for 1 mA. In the ring the lower copy diode, its trim legs and the mirror share one centroid in a 7 by 9 array of 1.5 um fingers with dummies around it, and the cascodes, the starve diode with the starve devices, and the bleeder diode with its five bleeders each form a common-centroid group with dummies. The clamp replica sits beside the starve group's centre, 3.82 um off it, with a dummy at its mirror place. The bleeders are two columns of halves on one pitch, mirrored, with the diode and stage 4's bleeder, the pair that sets the onset, at the same place beside the end dummies. The five stages are drawn alike, and their nodes carry 18.90 to 19.29 fF in the extraction. In the reference the 1:4 pair, its cascodes and the PMOS mirror with its outputs are common-centroid groups with dummies, and the rsil resistor is 64 equal straight segments with a dummy at each end. The squarer's replica diode is interleaved with the limiters that copy it, and its rppd resistor is 30 equal segments with a dummy at each end. The bypass is one row of 50 fingers whose vdd and vdd_dom straps on Metal2 are rated for its 2 mA.

layout/rules.py checks each drawn block beside the kit's own deck. It measures the kit's rules LU.b and the wide-line spacing of Metal1 to TopMetal2, it checks that every matched group named in layout/BLOCK_groups.toml shares one gate-area centroid within a quarter of its gate pitch, and it checks that each high-current net named there reaches its devices from its port through metal and vias rated by the kit's current density for that current. The PNGs in doc/ are drawn from the GDS by layout/render.py (make layout-png).

## Results

The figures below come from the full `signoff run` of .ci/run on a clean clone at commit 73ebe09, at the five corners of the table further down, and are the datasheet's (doc/datasheet.md), figure for figure. The view names the netlist: "extracted monitor" means all five blocks from the capacitance-only extraction of their layouts, hfs_bias, hfs_squarer and hfs_ctrl reduced as the schematic conventions describe, with the wire loads between blocks estimated; "extracted block" a drawn block alone from its extraction, with the blocks around it from their schematics; "model" the Python model fitted from block simulations of the extracted monitor; "RTL" the counter in Icarus and "routed counter" the counter after the stock flow.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| Ring static with 8 uA sensed: full-swing cycles at the squarer in 2 us | at most 0 | 0 | cycles | every corner | extracted monitor | met |
| Ring oscillating with 45 uA sensed: full-swing cycles at the squarer in 2 us | at least 4 | 35 | cycles | ff_hot | extracted monitor | met |
| Onset sigma over 40 mismatch samples, slow, 1.08 V, -40 C | at most 2 | 1.13 | uA | ss_cold, sigma of 40 samples | extracted monitor | met |
| Onset sigma, stretch goal | at most 1 | 1.13 | uA | ss_cold, sigma of 40 samples | extracted monitor | unmet, stretch |
| Onset mean plus or minus 3 sigma over 40 mismatch samples, at every corner | 8 to 40 | 14.58 | uA | ss_cold, 3sigma of 40 samples | extracted monitor | met |
| Ring frequency with 50 uA sensed | at least 10 | 19.5 | MHz | ff_hot | extracted monitor | met |
| Ring frequency monotonic from 45 to 100 uA sensed | at least 1 | 1 | flag | every corner | extracted monitor | met |
| Header drop with 100 uA through it | at most 150 | 122 | mV | ss_hot | extracted monitor | met |
| Fault flag valid after a sensed step from 4 to 50 uA, after a 1 us supply ramp | at most 5 | 4.039 | us | ss_hot | extracted monitor | met |
| Windows flagged at 4 uA sensed, after start-up and before the step | at most 0 | 0 | windows | every corner | extracted monitor | met |
| Flag with the bench domain and its stuck-on NMOS | at least 1 | 1 | flag | tt | extracted monitor | met |
| Flag with the bench domain and no fault | at most 0 | 0 | flag | tt | extracted monitor | met |
| Monitor analog supply current with 50 uA sensed, sensed copy excluded | at most 60 | 43.46 | uA | tt | extracted monitor | met |
| Sense loop phase margin, worst over 4 to 100 uA sensed | at least 45 | 55.08 | deg | ff_cold | extracted monitor | met |
| Reference current within 5% of final after the end of a 1 us supply ramp | at most 2 | 1.068 | us | ss_cold | extracted monitor | met |
| Model onset against the transistors | at most 10 | 1.804 | % | ff_hot | model against the extracted monitor | met |
| Model frequency with 50 uA sensed against the transistors | at most 10 | 46.88 | % | ff_cold | model against the extracted monitor | unmet |
| Count error from 45 to 100 uA sensed, quantization and jitter estimate, on the model | at most 2 | 1.199 | LSB | ff_cold | model | met, stretch |
| Self-checking window counter bench around the model | at most 0 | 0 | failures | tt | RTL | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | RTL | met |
| Routing and DRC violations of the window counter in the stock flow | at most 0 | 0 | violations | tt | routed counter | met |
| Worst setup slack at the slow corner with a 5% derate | at least 0 | 1.042 | ns | tt | routed counter | met |
| Worst hold slack at the fast corner with a 5% derate | at least 0 | 0.127 | ns | tt | routed counter | met |
| Flag with vdd_dom shorted to vss through 100 Ohm | at least 1 | 1 | flag | every corner | extracted monitor | met |
| Count under the hard short less the count at 100 uA sensed | at least 0 | 81 | counts | ss_cold | extracted monitor | met |
| Sense copy error, worst magnitude from 4 to 100 uA sensed | at most 2 | 73.28 | % | ff_hot | extracted monitor | unmet |
| Bypass drop with en low and a 2 mA domain | at most 30 | 25.89 | mV | ss_hot | extracted monitor | met |
| Flag in the first valid window when en rises on a 50 uA fault behind 1 nF | at least 1 | 1 | flag | every corner | extracted monitor | met |
| Gray count bits from their ring flops to the first gray flops within one ring period, slow corner | at least 0 | 2.016 | ns | tt | routed counter | met |
| Copy clamp loop phase margin, worst of trim codes 0 and 15 and copies of 20, 40 and 80 uA | at least 45 | 55.73 | deg | ff_cold | extracted monitor | met |
| Worst setup slack at the fast corner with a 5% derate, ring_clk at the hard-short burst | at least 0 | 1.358 | ns | tt | routed counter | met |
| vdda current with en low, worst of trim codes 0 and 15, without the leakage that vdd feeds in power-down (bypass gate driver, header, sense and bypass gates) | at most 100 | 51.03 | nA | ff_hot | extracted monitor | met |
| Header drop with 100 uA through it, drawn sense stage alone | at most 150 | 122 | mV | ss_hot | extracted block | met |
| Ring frequency with a copy of 5 uA (50 uA sensed), drawn ring alone, after a start from rest below the onset | at least 10 | 24.68 | MHz | ff_hot | extracted block | met |
| Reference currents within 5% of final after the end of a 1 us supply ramp, drawn reference alone with its loads | at most 2 | 1.086 | us | ss_cold | extracted block | met |
| Ring clock frequency at the drawn squarer's output with 50 uA sensed, the ring and the other blocks from their netlists | at least 10 | 27.17 | MHz | ff_hot | extracted block | met |
| Bypass drop with en low and a 2 mA domain, drawn control block alone | at most 30 | 25.89 | mV | ss_hot | extracted block | met |

The onset rows take 40 samples at every corner. The corner means are 20.02 (tt), 17.97 (ss_cold), 17.70 (ss_hot), 23.28 (ff_cold) and 23.81 uA (ff_hot), with sigmas of 0.79 (ss_hot) to 1.48 uA (ff_cold), and mean minus and plus 3 sigma span 14.58 (ss_cold) to 27.71 uA (ff_cold). The copy error is out of reach with this OTA, and the model's frequency misses the clamp and the ring near its onset at some corners; both stand on the pending list with the design targets still missed. The model agrees with the transistors within 1.80% on the onset.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

At tt the freq bench reads 32.0 MHz at 50 uA and 85.3 MHz at 100 uA along its ramp, and 172.8 MHz at the clamp, while the model bench reads 37.8 MHz at 50 uA in a steady run and 171.3 MHz at the clamp 0.9 to 1.2 us after its step to 300 uA; the domain bench counts 55 with its stuck-on NMOS (CI). The first window after the monitor bench's 4 to 50 uA step counts only 10, because the header current still settles behind the domain's 1 nF then.

## Verification

The project's sign-off is `signoff`, a tool that the project needs and does not contain. `signoff run signoff/hardfaultsense.toml` runs every testbench of the configuration at the five corners, with 40 fixed-seed mismatch samples for the onset rows at every corner, and holds each figure to the specification's limits, which are copied unchanged into signoff/hardfaultsense.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also lists every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| make sim-typ | the whole monitor with the counter, at 1.2 V and 27 C, on the bench domain of standard cells with and without a stuck-on NMOS, printing flag and count |
| make test | the unit tests of the measurement scripts, then `signoff run` (what CI runs) |
| make corners | the monitor testbench at the five corners |
| make gds | the GDS of every drawn block from its script, with the project's own checks of layout/rules.py |
| make reduced | make gds, then the extraction of hfs_bias, hfs_squarer and hfs_ctrl, reduced for the whole monitor's runs (build/reduced) |
| make layout | make gds, then `signoff run` on every configuration of kind analog: DRC, LVS, extraction and the drawn block's bench |
| make layout-png | a PNG of every drawn block in doc/ from its GDS |
| make mc | the onset at the five corners over 40 mismatch samples each |
| make mc-split | the onset sigma at ss_cold with mismatch on hfs_bias, hfs_sense or hfs_ring alone |
| make onset-rate | the onset at tt, ss_cold and ff_hot at 0.2 and 0.05 uA/us |
| make onset-trim | the onset at the five corners at trim codes 0, 4, 8, 12 and 15 |
| make supply-slew | windows flagged on a quiet domain while vdd and vdda rise by 50 mV, at ss_hot, at several slews and one phase of the window |
| make latency-phase | the flag latency with the current step at eight phases of the window, at the five corners |
| make crossings | ring, freq, loop, startup and monitor at ss with 1.32 V, ff with 1.08 V and the passives at the opposite corner |
| make headroom | every OTA and copy-chain device's margin inside saturation, at the five corners |
| make ring-op | the ring started from an operating point at 45 uA, with a 10 ns and a 1 ns step limit |
| make model | the model bench at the five corners, then model/fit.json and the model's tables |
| make model-crossings | the model bench at the crossings of make crossings, on the schematic |
| make logic | the counter's testbench and reset test in Icarus, without signoff |
| make flow | the counter through the stock flow, with its timing at the slow and fast corners |
| make datasheet | doc/datasheet.md and its plots from the last signoff runs in build/signoff, make onset-trim, make supply-slew, make latency-phase (or the kept latency plot, with DATASHEET_LATENCY_RUN empty) and the model; installs matplotlib from PyPI into build/venv |

### Set-up

On a fresh machine with the EDA tools and the IHP SG13G2 kit under PDK_ROOT, these two commands do all the set-up. The first runs the typical simulation, the second the tests.

```
.ci/setup && make sim-typ
.ci/run
```

.ci/setup installs make, python3 and git from Debian where they are missing, and fails if ngspice with its Icarus shim, Icarus Verilog, OpenVAF, KLayout, OpenROAD, Yosys, signoff, the kit under PDK_ROOT or OpenROAD-flow-scripts with the ihp-sg13g2 platform under FLOW_HOME can't be found.

## Documents

doc/datasheet.md is the datasheet, written by doc/datasheet.py from a signoff run, with its plots beside it. doc/design_review.rst holds the review tables, with the testbench that covers each finding and its result, and the CI time bench by bench (doc/ci_time.py). doc/design_notes.md keeps each design failure with its cause and fix, and doc/attempts/ the recorded attempts at rows that stay unmet.
