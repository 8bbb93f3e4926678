import hashlib
import json
import math
from pathlib import Path
import re
import subprocess
import tomllib

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/guestband_lna.toml"
SIM_TIMEOUT = 1800              # s, five corners one after another
CARD_SOURCES = ("operating point", "drawn", "fitted")
MODEL_FIGURES = ("transistor_ac_gain_915_db", "model_gain_915_db", "transistor_ac_gain_2440_db",
                 "model_gain_2440_db", "transistor_s11_915_db", "model_s11_915_db",
                 "transistor_s11_2440_db", "model_s11_2440_db", "transistor_nf_915_db",
                 "model_nf_915_db", "transistor_nf_2440_db", "model_nf_2440_db",
                 "transistor_gain_915_db", "gain_err_915_db", "transistor_gain_2440_db",
                 "gain_err_2440_db", "fit_gain_err_max_db", "gamma", "g3_over_gm", "im3_slope",
                 "iip3_2440_dbm")

# The datasheet's own outputs do not make the tree dirty, so a rerun on a clean checkout
# still names a clean revision.
OWN_OUTPUTS = ("doc/datasheet.md", "doc/plots/corners.png", "doc/plots/corners_gnss.png",
               "doc/plots/wake_tt.png", "doc/plots/two_tone.png", "doc/plots/compression.png")


class RunError(Exception):
    pass


# INPUT FILES

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror or error})") from None


def read_json(path):
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise RunError(f"{path}: not a JSON object")
    return data


def need(mapping, key, kind, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise RunError(f"{where}: no {key!r}")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{where}: {key!r} is not a finite number: {value!r}")
        return float(value)
    if not isinstance(value, kind):
        raise RunError(f"{where}: {key!r} is not a {kind.__name__}")
    return value


def read_config(path, root=ROOT):
    """A signoff configuration with its include merged in: lists joined, tables merged."""
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    include = config.pop("include", None)
    if include is None:
        return config
    merged = read_config(Path(root) / include, root)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def corners_of(config):
    corners = {}
    for corner in config.get("corner", []):
        name = need(corner, "name", str, "corner")
        corners[name] = {"process": need(corner, "process", str, name),
                         "vdd": need(corner, "vdd", float, name),
                         "temp": need(corner, "temp", float, name),
                         "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical")}
    if not corners:
        raise RunError("the configuration has no corners")
    return corners


def read_pending(path):
    """{key: reason} from a pending list; a missing list means nothing is pending."""
    path = Path(path)
    if not path.exists():
        return {}
    pending = {}
    for line in read_text(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def spec_check(report, where):
    checks = need(report, "checks", dict, where)
    spec = need(checks, "spec", dict, where + " checks")
    need(spec, "items", list, where + " spec check")
    return spec


def block_diagram(readme):
    text = read_text(readme)
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise RunError(f"{readme}: no block diagram under '## Block diagram'")
    return match.group(1)


def subckt_pins(path, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", read_text(path),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RunError(f"{path}: no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def limit_of(config, row, key):
    for spec in config.get("spec", []):
        if spec.get("name") == row and spec.get(key) is not None:
            return float(spec[key])
    raise RunError(f"the configuration has no {key} for row {row}")


def configured_netlist(config):
    return "extracted core" if config.get("library", {}).get("layout") else "schematic"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# REVISIONS

def _git(root, *arguments, binary=False):
    run = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=not binary)
    return run.returncode, run.stdout


def tree_revision(root=ROOT):
    code, head = _git(root, "rev-parse", "--short", "HEAD")
    if code != 0 or not head.strip():
        raise RunError(f"{root}: not a git work tree, so the revision is unknown")
    code, status = _git(root, "status", "--porcelain", "--untracked-files=all")
    if code != 0:
        raise RunError(f"{root}: git status failed")
    changed = [line[3:] for line in status.splitlines() if line[3:] not in OWN_OUTPUTS]
    return head.strip() + (" with local changes" if changed else "")


def run_revision(inputs, root=ROOT):
    """(sentence, revision) on which revision a run's listed inputs match; revision is None
    when it cannot be established."""
    code, head = _git(root, "rev-parse", "--short", "HEAD")
    if code != 0:
        return "Its revision cannot be established, since the tree is not under git.", None
    head = head.strip()
    tracked, built, differ = [], [], []
    for path, digest in inputs.items():
        code, blob = _git(root, "show", f"HEAD:{path}", binary=True)
        if code == 0:
            tracked.append(path)
            if hashlib.sha256(blob).hexdigest() != digest:
                differ.append(path)
        elif _git(root, "check-ignore", "-q", path)[0] == 0:
            built.append(path)
        else:
            differ.append(path)
    if not tracked:
        return ("Its revision cannot be established, since none of its listed inputs is "
                "under version control.", None)
    if differ:
        return (f"Its revision cannot be established, since {listing(differ)} "
                f"{'differs' if len(differ) == 1 else 'differ'} from revision {head}.", None)
    sentence = f"Its {len(tracked)} listed source inputs are those of revision {head}."
    if built:
        sentence += (f" The build products it lists ({listing(built)}) carry dates and paths, "
                     "so they are not compared.")
    return sentence, head


def same_revision(first, second, root=ROOT):
    """True when both name one commit; a dirty or unknown revision names none."""
    commits = set()
    for revision in (first, second):
        if not re.fullmatch(r"[0-9A-Za-z][\w.\-]*", revision):
            return False
        code, out = _git(root, "rev-parse", "--verify", "--quiet", f"{revision}^{{commit}}")
        if code != 0 or not out.strip():
            return False
        commits.add(out.strip())
    return len(commits) == 1


def same_inputs(revision, inputs, root=ROOT):
    """True when every tracked input of a run has, at revision, the digest that the run lists."""
    if not re.fullmatch(r"[0-9A-Za-z][\w.\-]*", revision):
        return False
    if _git(root, "rev-parse", "--verify", "--quiet", f"{revision}^{{commit}}")[0] != 0:
        return False
    compared = 0
    for path, digest in inputs.items():
        code, blob = _git(root, "show", f"{revision}:{path}", binary=True)
        if code != 0:
            if _git(root, "check-ignore", "-q", path)[0] == 0:
                continue
            return False
        if hashlib.sha256(blob).hexdigest() != digest:
            return False
        compared += 1
    return compared > 0


def same_files(first, second, paths, root=ROOT):
    """True when each of paths is tracked and alike at both revisions."""
    for path in paths:
        blobs = [_git(root, "rev-parse", "--verify", "--quiet", f"{revision}:{path}")
                 for revision in (first, second)]
        if any(code != 0 for code, _ in blobs) or blobs[0][1].strip() != blobs[1][1].strip():
            return False
    return True


# RUN FOLDERS

def supply_current_ma(folder):
    """Enabled supply current printed by the supply bench's run."""
    text = read_text(Path(folder) / "run.log")
    found = re.findall(r"^idd_on_ma\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{folder}/run.log: {len(found)} idd_on_ma lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{folder}/run.log: cannot read idd_on_ma {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise RunError(f"{folder}/run.log: idd_on_ma is {value}")
    return value


def bench_edge(config, bench):
    """The --edge of a bench's post command, in s."""
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            match = re.search(r"--edge\s+(\S+)", entry.get("post", ""))
            if match:
                return float(match.group(1))
    raise RunError(f"bench {bench} has no --edge in its post command")


def run_sim(bench, corners, root=ROOT, at=None):
    """signoff sim of one bench at the corners, one after another; returns its run folder.

    With at, a (parameter setting, folder suffix) pair, the corner folders carry the suffix.
    """
    suffix = ""
    out = Path("build") / "signoff" / f"guestband_lna.sim.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", "1"]
    if at:
        setting, suffix = at
        command += ["--at", setting]
        out = out.with_name(out.name + "." + setting.replace("=", "_"))
    command += ["--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=root, timeout=SIM_TIMEOUT)
    except FileNotFoundError:
        raise RunError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"signoff sim {bench} ran past {SIM_TIMEOUT} s") from None
    if run.returncode != 0:
        raise RunError(f"signoff sim {bench} exited {run.returncode}")
    folder = Path(root) / out / "spec" / bench
    for corner in corners:
        if not (folder / (corner + suffix)).is_dir():
            raise RunError(f"{folder / (corner + suffix)}: the run left no folder")
    return folder


def read_bench_figures(path, names):
    """{name: value} of the 'name = number' lines a command bench printed; each name needed."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"{path}: cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise RunError(f"{path}: no figure {', '.join(missing)}")
    return figures


def model_figures(runs, corners):
    """{corner: figures} of the model bench, from runs/CORNER/command.log."""
    return {corner: read_bench_figures(Path(runs) / corner / "command.log", MODEL_FIGURES)
            for corner in corners}


def read_model_line(path):
    """(name, module, {parameter: value}) of the .model line of a fitted model run."""
    text = read_text(path)
    match = re.search(r"^\.model\s+(\S+)\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RunError(f"{path}: no .model line")
    params = {}
    for assignment in match.group(3).split():
        key, _, value = assignment.partition("=")
        try:
            params[key] = float(value)
        except ValueError:
            raise RunError(f"{path}: cannot read {assignment!r}") from None
    if not params:
        raise RunError(f"{path}: the .model line has no parameters")
    return match.group(1), match.group(2), params


def read_model_card(path):
    """(name, module, {parameter: value}, {parameter: source}) of a fitted model's card: one
    comment line for each source, in the order of CARD_SOURCES, right above the .model line."""
    name, module, params = read_model_line(path)
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != len(CARD_SOURCES) + 1 or not lines[-1].lower().startswith(".model"):
        raise RunError(f"{path}: needs the {len(CARD_SOURCES)} source lines "
                             f"({', '.join(CARD_SOURCES)}) and the .model line, nothing else")
    sources = {}
    for line, source in zip(lines, CARD_SOURCES):
        match = re.fullmatch(rf"\*\s*{source}:((?:\s+[a-z_][a-z0-9_]*)+)", line)
        if not match:
            raise RunError(f"{path}: expected '* {source}: NAME ...', found {line!r}")
        for parameter in match.group(1).split():
            if parameter in sources:
                raise RunError(f"{path}: {parameter} is named as both {sources[parameter]} "
                                     f"and {source}")
            sources[parameter] = source
    unnamed = [parameter for parameter in params if parameter not in sources]
    absent = [parameter for parameter in sources if parameter not in params]
    if unnamed or absent:
        raise RunError(f"{path}: the source lines and the .model line disagree "
                             f"(no source for {', '.join(unnamed) or 'none'}, no value for "
                             f"{', '.join(absent) or 'none'})")
    return name, module, params, sources


def module_ports(path, module):
    match = re.search(rf"^\s*module\s+{module}\s*\(([^)]*)\)", read_text(path), re.MULTILINE)
    if not match:
        raise RunError(f"{path}: no module {module}")
    return [port.strip() for port in match.group(1).split(",")]
