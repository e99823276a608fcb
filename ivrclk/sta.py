"""OpenSTA runs: the routed block's setup and hold per sign-off corner, and a read check of a Liberty.

Every run is `sta -no_init -exit <script>` in its own run folder; the script and its full log stay
there.  Slacks come back from find_timing_paths (one worst path per endpoint), the readable report
from report_checks in the same log."""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

STA_EXE = "sta"
KINDS = ("max", "min")          # report_checks -path_delay: max = setup, min = hold
_MESSAGE = re.compile(r"^(Warning|Error)\b.*$", re.M)
_SLACK = re.compile(r"^IVRCLK_SLACK (\S+) (max|min) (\S+) (\S+)$", re.M)


class StaError(RuntimeError):
    pass


def run_script(script: str, run_dir: Path, name: str) -> str:
    """Write run_dir/name.tcl, run OpenSTA on it, keep run_dir/name.log; return the log text.
    A non-zero exit or any Error line raises StaError naming the script."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.tcl"
    path.write_text(script)
    try:
        r = subprocess.run([STA_EXE, "-no_init", "-exit", path.name], cwd=run_dir,
                           capture_output=True, text=True)
    except OSError as e:
        raise StaError(f"{path}: cannot start {STA_EXE} ({e.strerror})") from e
    out = r.stdout + r.stderr
    (run_dir / f"{name}.log").write_text(out)
    errors = [m.group(0) for m in _MESSAGE.finditer(out) if m.group(1) == "Error"]
    if r.returncode != 0 or errors:
        tail = "\n".join((errors or out.strip().splitlines())[-8:])
        raise StaError(f"{path}: OpenSTA failed (exit {r.returncode}), log {run_dir / (name + '.log')}:\n{tail}")
    return out


def _tcl_path(p) -> str:
    """Absolute (OpenSTA runs in the run folder), braced for Tcl."""
    return "{" + str(Path(p).resolve()) + "}"


def liberty_messages(lib: Path, run_dir: Path, name: str = None) -> list:
    """Warning and Error lines OpenSTA prints while reading one Liberty file (unsupported
    constructs, syntax it skips).  An empty list means it read the file cleanly."""
    lib = Path(lib)
    if not lib.exists():
        raise StaError(f"{lib}: no such Liberty file")
    name = name or f"read_{lib.stem}"
    path = Path(run_dir) / f"{name}.tcl"
    script = f"read_liberty {_tcl_path(lib)}\n"
    try:
        out = run_script(script, run_dir, name)
    except StaError as e:
        # a file OpenSTA refuses is a finding about the file, not a tool failure
        log = (Path(run_dir) / f"{name}.log")
        text = log.read_text() if log.exists() else str(e)
        found = [m.group(0) for m in _MESSAGE.finditer(text)]
        return found or [f"{path}: {e}"]
    return [m.group(0) for m in _MESSAGE.finditer(out)]


@dataclass
class Timing:
    """Worst slack per endpoint, per (corner, kind); the full report is the run's log."""
    slacks: dict = field(default_factory=dict)      # (corner, kind) -> {endpoint: slack_ns}
    log: Path = None

    def worst(self, corner: str, kind: str) -> float:
        s = self.slacks.get((corner, kind))
        if not s:
            raise StaError(f"{self.log}: no {kind} paths timed at corner {corner}")
        return min(s.values())

    def failures(self, min_slack_ns: float = 0.0) -> list:
        """Every endpoint whose slack is below min_slack_ns, as readable lines."""
        out = []
        for (corner, kind), by_end in sorted(self.slacks.items()):
            for end, s in sorted(by_end.items()):
                if s < min_slack_ns:
                    check = "setup" if kind == "max" else "hold"
                    out.append(f"{corner} {check} {end}: slack {s:.4f} ns < {min_slack_ns} ns")
        return out


def lib_path(entry) -> Path:
    """A Liberty entry of libs: a path (read for min and max analysis) or (path, "min"|"max")."""
    return Path(entry[0] if isinstance(entry, tuple) else entry)


def read_liberty_line(corner: str, entry) -> str:
    """read_liberty of one entry: a flop's late view with -max, its early view with -min (OpenSTA then
    takes each arc's delay from the one for the analysis at hand), any other file for both."""
    if isinstance(entry, tuple):
        path, which = entry
        if which not in KINDS:
            raise StaError(f"{path}: read for {which!r}, not one of {KINDS}")
        return f"read_liberty -corner {corner} -{which} {_tcl_path(path)}"
    return f"read_liberty -corner {corner} {_tcl_path(entry)}"


def timing_script(netlist: Path, top: str, sdc: Path, libs: dict, spef: Path = None) -> str:
    """libs: {corner name: [Liberty entries]} (the kit's and ours per corner; see read_liberty_line)."""
    corners = list(libs)
    lines = [f"define_corners {' '.join(corners)}"]
    for c in corners:
        for lib in libs[c]:
            lines.append(read_liberty_line(c, lib))
    lines += [f"read_verilog {_tcl_path(netlist)}", f"link_design {top}"]
    if spef:
        lines.append(f"read_spef {_tcl_path(spef)}")
    lines += [
        f"read_sdc {_tcl_path(sdc)}",
        "# No CTS: the sine reaches the flops over one routed net, whose own delay is the skew.",
        "set_propagated_clock [all_clocks]",
        "report_checks -unconstrained -format end -path_delay min_max",
    ]
    for c in corners:
        for kind in KINDS:
            lines += [
                f'puts "\\n==== corner {c} path_delay {kind}"',
                f"report_checks -corner {c} -path_delay {kind} -format full_clock_expanded "
                "-fields {slew cap input_pins} -digits 4",
                f"foreach path_end [find_timing_paths -corner {c} -path_delay {kind} "
                "-group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {",
                f'  puts "IVRCLK_SLACK {c} {kind} [get_full_name [get_property $path_end endpoint]] '
                '[get_property $path_end slack]"',
                "}",
            ]
    return "\n".join(lines) + "\n"


def clock_pulse_violations(netlist: Path, top: str, sdc: Path, libs: dict, run_dir: Path,
                           name: str = "clock_checks") -> list:
    """The clock-pin checks OpenSTA takes from the Liberty (min_period, min_pulse_width) that the
    SDC's clock violates: one line per violation, empty when the clock is within them."""
    lines = timing_script(netlist, top, sdc, libs).splitlines()
    keep = lines[:lines.index("set_propagated_clock [all_clocks]") + 1]
    keep += ['puts "IVRCLK_CLOCK_CHECKS"', "report_check_types -min_period -min_pulse_width -violators -digits 4"]
    out = run_script("\n".join(keep) + "\n", run_dir, name)
    tail = out.split("IVRCLK_CLOCK_CHECKS", 1)[-1]
    return [l.strip() for l in tail.splitlines() if "VIOLATED" in l]


def check_timing(netlist: Path, top: str, sdc: Path, libs: dict, run_dir: Path,
                 spef: Path = None, name: str = "sta") -> Timing:
    """Time the netlist at every corner in libs; return the worst slack per endpoint.
    Any Warning line (an unlinked cell, an unannotated net) is an error here: a block timed
    on a partial picture is not timed."""
    for p in [netlist, sdc] + ([spef] if spef else []) + [lib_path(l) for ls in libs.values() for l in ls]:
        if not Path(p).exists():
            raise StaError(f"{p}: missing input for the timing run {name}")
    out = run_script(timing_script(netlist, top, sdc, libs, spef), run_dir, name)
    log = Path(run_dir) / f"{name}.log"
    warnings = [m.group(0) for m in _MESSAGE.finditer(out)]
    if warnings:
        raise StaError(f"{log}: OpenSTA warned while timing {top}:\n" + "\n".join(warnings[:8]))
    t = Timing(log=log)
    for c in libs:
        for kind in KINDS:
            t.slacks[(c, kind)] = {}
    for corner, kind, end, slack in _SLACK.findall(out):
        try:
            t.slacks[(corner, kind)][end] = float(slack)
        except ValueError:
            raise StaError(f"{log}: endpoint {end} at {corner}/{kind} has no slack ({slack})") from None
    return t


_DCALC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\n(?:.*\n)*?Delay = (\S+)", re.M)


def arc_delays(cell: str, libs: list, corner: str, from_pin: str, to_pin: str, load_pf: float,
               clock_transition_ns: float, run_dir: Path, name: str = "arc_delays") -> dict:
    """The delay OpenSTA takes from the Liberty for one cell arc (one instance, from_pin a clock driven by
    the port CLK with the given transition, to_pin loaded by load_pf), for min and max analysis:
    {("min"|"max", "rise"|"fall"): ns}, the output's direction.  libs as timing_script's."""
    lines = [f"define_corners {corner}"] + [read_liberty_line(corner, lib) for lib in libs]
    net = Path(run_dir) / f"{name}.v"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(f"module top ({from_pin}, {to_pin});\n  input {from_pin};\n  output {to_pin};\n"
                   f"  {cell} u0 (.{from_pin}({from_pin}), .{to_pin}({to_pin}));\nendmodule\n")
    lines += [f"read_verilog {_tcl_path(net)}", "link_design top",
              f"create_clock -name c -period 5 [get_ports {from_pin}]",
              f"set_clock_transition {clock_transition_ns:.9g} [get_clocks c]",
              f"set_load {load_pf:.9g} [get_ports {to_pin}]"]
    for kind in KINDS:
        lines += [f'puts "IVRCLK_DCALC {kind}"',
                  f"report_dcalc -from u0/{from_pin} -to u0/{to_pin} -corner {corner} -{kind} -digits 6"]
    out = run_script("\n".join(lines) + "\n", run_dir, name)
    found = {}
    for part in out.split("IVRCLK_DCALC ")[1:]:
        kind = part.split(None, 1)[0]
        for a, _, b, edge_, delay in _DCALC.findall(part):
            if (a, b) == (from_pin, to_pin):
                found[(kind, "rise" if edge_ == "^" else "fall")] = float(delay)
    want = {(k, d) for k in KINDS for d in ("rise", "fall")}
    if set(found) != want:
        raise StaError(f"{Path(run_dir) / (name + '.log')}: no {sorted(want - set(found))} delay of {cell} "
                       f"{from_pin}->{to_pin}")
    return found
