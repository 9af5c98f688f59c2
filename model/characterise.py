import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stages  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
LAUNCH_NS = 0.0  # write data of the timed cycle, after its clock edge, as in the wtr deck


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(name, text, folder):
    """Run one deck in its own folder and return its log; any error or abort fails."""
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's netlists need ngspice's HSPICE compatibility; one thread, as every run here.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = cpu_s()
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    spent = cpu_s() - before
    output = log.read_text(errors="replace") if log.is_file() else ""
    print(f"cpu_{name}_s = {spent:.1f}")
    problems = [line for line in output.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): {'; '.join(problems[:3])}")
    return output


def fill(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def block(name, values, folder):
    raw = folder / name / f"{name}.raw"
    ngspice(name, fill(f"{name}.sp", {**values, "RAW": raw.name}), folder / name)
    return stages.load(raw)


def wtr_deck(common):
    """benches/wtr.sp with the leaf cells and the extracted half column from signoff's netlist."""
    lines = (ROOT / "benches" / "wtr.sp").read_text().splitlines()
    out = [lines[0], f".include {common['HEADER']}", f".include {common['NETLIST']}",
           f".include {common['STDCELLS']}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = match.group(1)
            if path.startswith("cells/") or path == "netlist/mrf_halfcol.spice":
                continue
            line = f".include {ROOT / path}"
        if line.strip().lower() == ".control":
            out.append(line)
            out.append("set num_threads=1")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def subcircuit(text, name):
    """The instance lines of one subcircuit, continuation lines joined, each split into words."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            if inside:
                lines.append(words)
        elif keyword == ".ends":
            if inside:
                return lines
        elif inside and keyword == "+":
            lines[-1].extend(words[1:])
        elif inside:
            lines.append(words)
    raise BenchError(f"no subcircuit {name} in the netlist")


def drawn_bitline(text, port="a", rows=8):
    """The net of the drawn half column's own half bitline of a port. Its name is bl_<port>_top
    where the layout matches its schematic; otherwise it is found as the one net that the bypass
    data devices of all rows share (the devices gated by wd_<port>0 to wd_<port>7)."""
    lines = subcircuit(text, "mrf_halfcol")
    nets = {word.lower() for words in lines[1:] for word in words[1:] if "=" not in word}
    if f"bl_{port}_top" in nets:
        return f"bl_{port}_top"
    shared = None
    for row in range(rows):
        terminals = set()
        for words in lines[1:]:
            if words[0][0].lower() in "xm" and len(words) > 4 and words[2].lower() == f"wd_{port}{row}":
                terminals.update((words[1].lower(), words[3].lower()))
        if not terminals:
            raise BenchError(f"no device of mrf_halfcol is gated by wd_{port}{row}")
        shared = terminals if shared is None else shared & terminals
    if len(shared) != 1:
        raise BenchError(f"the bypass data devices of mrf_halfcol share {len(shared)} nets, not one")
    return shared.pop()


def printed(log, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = number', found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"'{name} = {values[0]}' is not a number") from None
    if value != value:
        raise BenchError(f"{name} is not a number")
    return value


def run_model(parameters_, folder):
    define = ", ".join(f".{key}({value:.6g})" for key, value in parameters_.items())
    generated = folder / "mrf_model_parameters.svh"
    generated.write_text("// Generated by model/characterise.py from this run's block benches.\n"
                         f"`define MODEL_PARAMETERS {define}\n")
    binary = folder / "mrf_model_wtr_tb.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "mrf_model_wtr_tb", str(generated),
                               str(ROOT / "model" / "mrf_model_wtr_tb.sv"), str(ROOT / "model" / "mrf_model.sv"),
                               str(ROOT / "rtl" / "mrf_seq.sv")], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "mrf_model_wtr_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {result.stderr.strip()}")
    return printed(result.stdout, "wtr_ns"), printed(result.stdout, "errors")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    common = {
        "HEADER": environment("SIGNOFF_HEADER"),
        "NETLIST": environment("SIGNOFF_NETLIST"),
        "STDCELLS": Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "ROOT": ROOT,
    }

    # BLOCK BENCHES
    figures = {}
    figures["phase"] = stages.phase(block("phase", common, folder), vdd)
    figures["drivers"] = stages.drivers(block("drivers", common, folder), vdd)
    figures["wordline"] = stages.wordline(
        block("wordline", {**common, "PH_SLEW_NS": f"{figures['phase']['phase_slew_ns']:.4f}"}, folder), vdd)
    wordline = figures["wordline"]
    precharge_lag = figures["phase"]["precharge_off_ns"] - figures["phase"]["phase_a_ns"]
    figures["stack"] = stages.stack(block("stack", {
        **common,
        "BL_TOP": drawn_bitline(Path(common["NETLIST"]).read_text(errors="replace")),
        "RWL_LAG_NS": f"{wordline['rwl_ns']:.4f}", "RWL_SLEW_NS": f"{wordline['rwl_slew_ns']:.4f}",
        "WWL_LAG_NS": f"{wordline['wwl_ns']:.4f}", "WWL_SLEW_NS": f"{wordline['wwl_slew_ns']:.4f}",
        "PCH_LAG_NS": f"{precharge_lag:.4f}", "PCH_SLEW_NS": f"{figures['phase']['precharge_slew_ns']:.4f}",
    }, folder), vdd)
    # the latch sees the slower half bitline's own fall at 2 ns and again at 6 ns
    top, bottom = stages.STACK_BITLINES
    slower = bottom if figures["stack"]["bypass_bottom_ns"] > figures["stack"]["bypass_top_ns"] else top
    fall = stages.bitline_fall(stages.load(folder / "stack" / "stack.raw"), slower, vdd, 2.0, 0.8, 1.9)
    figures["latch"] = stages.latch(block("latch", {
        **common,
        "BL_FALL": "\n".join(f"+ {t:.5e} {v:.5f}" for t, v in fall),
        "BL_LOW": f"{fall[-1][1]:.5f}",
        "BL_FALL_AGAIN": "\n".join(f"+ {t + 4e-9:.5e} {v:.5f}" for t, v in fall),
        "RST_SLEW_NS": f"{figures['phase']['reset_slew_ns']:.4f}",
    }, folder), vdd)
    figures["header"] = stages.header(block("header", common, folder), vdd)

    with open(folder / "stages.txt", "w") as table:
        for name, values in figures.items():
            for key, value in values.items():
                table.write(f"{name}_{key} = {value:.6g}\n")
                print(f"{name}_{key} = {value:.6g}")

    # MODEL
    parameters_ = stages.parameters(figures, vdd)
    model_ns, model_errors = run_model(parameters_, folder)
    stage_sum_ns = stages.write_to_read_ns(parameters_, LAUNCH_NS)
    print(f"stage_sum_ns = {stage_sum_ns:.4f}")
    print(f"model_errors = {model_errors:.0f}")
    if abs(model_ns - stage_sum_ns) > 0.002:
        raise BenchError(f"the model's write-to-read {model_ns:.4f} ns is not its stage sum {stage_sum_ns:.4f} ns")
    if model_errors:
        raise BenchError(f"the model misread {model_errors:.0f} phases of the wtr stimulus")

    # WHOLE COLUMN
    log = ngspice("wtr", wtr_deck(common), folder / "wtr")
    transistor_ns = printed(log, "delay_ns")
    if printed(log, "errors"):
        raise BenchError("the wtr deck misread the column")

    print(f"wtr_ns = {model_ns:.4f}")
    print(f"transistor_wtr_ns = {transistor_ns:.4f}")
    print(f"wtr_error_pct = {abs(model_ns - transistor_ns) / transistor_ns * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, stages.StageError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
