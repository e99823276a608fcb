"""Independent check of the committed Liberty and datasheet (tests/test_independent.py).

Written apart from ivrclk/char.py, ivrclk/liberty.py and ivrclk/datasheet.py on purpose (never import them
here): our own SPICE benches, stimulus, measurement and Liberty reading, so that one mistake is not made
twice.  Plumbing only from ivrclk.kit/spec/cells/cdl/spice (and ivrclk.layers for the area); Liberty
parsing by liberty_parser (eda-liberty-parser).

  netlist.py      the device under test: the extracted netlist when cell.pex_netlist exists (connected by
                  port name), else the schematic CDL (development only)
  bench.py        copies of the flop in a deck, each on its own supply/clock/data/enable sources; the
                  SIN(vdd/2 vdd/2 f 0 0 -90) clock from spec.yaml; numpy measurements on wrdata output
  leakage.py      leakage from .op for 16 static states; its first pass also gives the node voltages that
                  steer every bench's starting point (the history the Liberty header states)
  timing.py       clk->Q and Q transitions, internal energies, energy per cycle, pin capacitance: each by
                  the header's definition, one copy per deck
  constraints.py  setup/hold of D and EN by our own search (coarse grid, then halving at our own fine
                  step, Gear at 4 ps, down to 0.5 ps; worst of the start states)
  measure.py      all of it per (cell, corner), cached in build/run/independent/<cell>/<corner>/measured.json
  toggling.py     the early (min) view's clk->Q history: Q toggling at every edge, D at two arrivals; cached
                  beside measured.json (toggling/toggling.json)
  libread.py      Liberty -> numbers in SI units, every number by path, 'when' evaluation
  compare.py      the checks and their tolerances (justified there), Liberty and figures.json
  datasheet.py    the committed datasheet's printed figures against ours
  damage.py       damaged copies (x2, x0.5, swaps, types, min for max, mean for min/max), under build/

Facts this flop showed on the way:
  * clk->Q depends on history: stack nodes charged through leakage drift over hundreds of cycles; on the
    extracted netlist at ss a Q fall takes 708, 764 and 774 ps when Q was held 1, 9 and 100 cycles with the
    clock running, 821 ps when held since a DC operating point (clock stopped at its minimum): the slowest
    history, which the Liberty header states and every bench here starts from.  (On the schematic the
    spread was up to 40%.)
  * data arriving while the clock is high (before the previous falling crossing) gives 7% (tt) to 40% (ss)
    faster clk->Q than data arriving after it: the delay bench moves data at the clock minimum.
  * pass/fail is not monotonic in arrival time near the edge (a glitch window ~70 ps wide for D falling just
    after the edge at tt); every figure is taken from the contiguous safe side.
"""
