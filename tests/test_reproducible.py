"""Two clean builds give byte-identical views: GDS, LEF and the extracted netlist, each built twice
from source in its own run folder (about 25 s a cell, mostly the two extractions).  The Liberty is
covered by its regeneration gate, not characterized twice here.

klayout-pex numbers nets, devices and sub-nodes in run order (shared/notes/extraction-and-spice.md):
the canonical form (ivrclk.pex.canonical) names them from the schematic and the network's shape.
The run-order test below relabels and reorders a real kpex netlist as another run may, and the
canonical text must not move; a real change (one capacitor's value) must."""
import random
from dataclasses import replace

import pytest

from ivrclk import BUILD, layout, lef, pex
from ivrclk.cells import registry

RUN = BUILD / "run" / "reproducible"
CELLS = sorted(registry())


def _build(c, folder):
    gds = layout.build(c.name, folder / f"{c.name}.gds")
    lef_path = lef.write(c, folder / f"{c.name}.lef", gds)
    rails = [p["name"] for p in c.manifest["pins"] if p["use"] in ("power", "ground")]
    netlist = pex.extract(gds, c.name, c.cdl_path, c.pins, folder / f"{c.name}.pex.spice",
                          folder / "kpex", rails=rails)
    return {"GDS": gds, "LEF": lef_path, "extracted netlist": netlist}


@pytest.mark.parametrize("name", CELLS)
def test_two_clean_builds_are_byte_identical(name):
    c = registry()[name]
    first, second = (_build(c, RUN / name / run) for run in ("first", "second"))
    for view in first:
        assert first[view].read_bytes() == second[view].read_bytes(), \
            f"{name}: {view} differs between two builds: {first[view]} vs {second[view]}"


# --- the canonical form against kpex's run order ---------------------------------------------

def _raw(c):
    """The raw kpex netlist and its LVS names, from the build's extraction."""
    pex.ensure_extracted(c)
    kdir = c.pex_netlist.parent / "kpex" / f"{c.name}__{c.name}"
    raw = pex.parse(kdir / f"{c.name}_k25d_pex_netlist.spice")
    return raw, pex.lvs_names(kdir / f"{c.name}.lvsdb.gz")


def _rerun_order(raw, nets, devices, seed):
    """The same circuit as another kpex run could write it: layout nets, devices and sub-nodes
    renumbered, elements in another order."""
    rng = random.Random(seed)
    clean = pex._clean
    bases = sorted({pex.net_of(clean(n)) for n in raw.nodes()} - set(raw.ports))
    new_base = dict(zip(bases, rng.sample([f"_{k}" for k in range(100, 100 + len(bases))], len(bases))))
    subs = sorted({clean(n) for n in raw.nodes() if "." in n})
    new_mid = dict(zip(subs, rng.sample(range(1000, 1000 + len(subs)), len(subs))))

    def node(n):
        n = clean(n)
        b = pex.net_of(n)
        b2 = new_base.get(b, b)
        if n == b:
            return b2
        return f"{b2}.P{new_mid[n]}.{n.rsplit('.', 1)[-1]}"
    devs = [e.name for e in raw.devices]
    new_dev = dict(zip(devs, rng.sample([f"X_{k}" for k in range(500, 500 + len(devs))], len(devs))))
    elements = [replace(e, name=new_dev.get(e.name, e.name), nodes=[node(n) for n in e.nodes])
                for e in raw.elements]
    rng.shuffle(elements)
    moved = replace(raw, elements=elements)
    return (moved, {new_base.get(k, k): v for k, v in nets.items()},
            {new_dev[d]: devices[clean(d)] for d in devs})


def _canonical_text(c, raw, nets, devices):
    rails = [p["name"] for p in c.manifest["pins"] if p["use"] in ("power", "ground")]
    return pex.normalise(raw, c.pins, rails, "x", net_names=nets, device_names=devices).text()


@pytest.mark.parametrize("name", CELLS)
def test_canonical_netlist_does_not_depend_on_kpex_run_order(name):
    c = registry()[name]
    raw, (nets, devices) = _raw(c)
    reference = _canonical_text(c, raw, nets, devices)
    for seed in (1, 2, 3):
        moved, nets2, devices2 = _rerun_order(raw, nets, devices, seed)
        assert moved.text() != raw.text()
        assert _canonical_text(c, moved, nets2, devices2) == reference, f"{name}: seed {seed} moved the canonical form"


@pytest.mark.parametrize("name", CELLS)
def test_canonical_form_keeps_a_real_difference(name):
    """Just past: one capacitor's value changed is a different canonical netlist."""
    c = registry()[name]
    raw, (nets, devices) = _raw(c)
    cap = next(i for i, e in enumerate(raw.elements) if e.kind == "C")
    changed = list(raw.elements)
    changed[cap] = replace(changed[cap], value="1.5f")
    assert (_canonical_text(c, replace(raw, elements=changed), nets, devices)
            != _canonical_text(c, raw, nets, devices))
