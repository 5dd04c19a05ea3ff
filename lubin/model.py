# ------------------------------------------------------------------------------
# model.py   line fit and behavioural loop deck in ngspice
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

from lubin import deck, ngspice, raw

ROOT = Path(__file__).resolve().parent.parent
LINE_SOURCE = ROOT / "model" / "lubin_line.va"
LINE_OSDI = ROOT / "build" / "model" / "lubin_line.osdi"

COARSE_UNITS = deck.COARSE_UNITS
FINE_TOP     = (1 << deck.FINE_BITS) - 1
CELLS        = 40           # line cells, each under 18 ps at 700 ps
CELL_TRIM    = 0.002        # delay added by the overlap of a cell's two currents
MAXSTEP      = 0.5e-12      # s, also the detectors' time resolution
LOGIC_DELAY  = 0.5e-12      # s, half of each 1 ps XSPICE delay
START        = 50e-12       # s, reference start

EDGES = ("rise", "fall")
SAVED = ("ref", "tile", "pol", "delay_rise", "delay_fall") + deck.FLAGS


# ------------------------------------------------------------------------------
# Line table fit
# ------------------------------------------------------------------------------

def _points(table) -> list[dict]:
    if not isinstance(table, dict):
        raise ValueError(f"line table must be a mapping, got {type(table).__name__}")
    for key in ("corner", "vdd", "points"):
        if key not in table:
            raise ValueError(f"line table has no {key!r}")
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise ValueError(f"line table corner must be a name, got {table['corner']!r}")
    vdd = table["vdd"]
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 2:
        raise ValueError(f"line table vdd must be a supply in volts, got {vdd!r}")
    points = table["points"]
    if not isinstance(points, list) or not points:
        raise ValueError("line table has no points")

    limits = {"pol": 1, "coarse": COARSE_UNITS - 1, "rise": FINE_TOP, "fall": FINE_TOP}
    checked = []
    for number, point in enumerate(points):
        if not isinstance(point, dict):
            raise ValueError(f"line table point {number} is not a mapping")
        row = {}
        for key, top in limits.items():
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"line table point {number}: {key} must be a whole "
                                 f"number in 0..{top}, got {value!r}")
            row[key] = value
        for edge in EDGES:
            key = f"{edge}_delay_ps"
            value = point.get(key)
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"line table point {number}: {key} must be a "
                                 f"positive number, got {value!r}")
            row[key] = float(value)
        checked.append(row)
    return checked


def _fit_edge(points: list[dict], edge: str) -> dict:
    pols = sorted({point["pol"] for point in points})
    coarse = np.array([point["coarse"] for point in points], float)
    fine = np.array([point[edge] for point in points], float)
    delay = np.array([point[f"{edge}_delay_ps"] for point in points])

    if np.unique(coarse).size < 2:
        raise ValueError(f"line table needs two coarse codes to fit the {edge} step")
    degree = min(3, np.unique(fine).size - 1)
    if degree < 1:
        raise ValueError(f"line table needs two {edge} codes to fit the fine curve")

    # delay = base[pol] + step * c + a1 * x + a2 * x^2 + a3 * x^3, x = code / 127
    x = fine / FINE_TOP
    columns = [np.array([point["pol"] == pol for point in points], float) for pol in pols]
    columns += [coarse] + [x ** power for power in range(1, degree + 1)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"line table points do not separate the coarse and {edge} codes")
    solution, *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    residual = delay - matrix @ solution

    bases = dict(zip(pols, solution[:len(pols)]))
    step = float(solution[len(pols)])
    curve = list(solution[len(pols) + 1:]) + [0.0] * (3 - degree)
    coefficients = [curve[power] / FINE_TOP ** (power + 1) for power in range(3)]

    codes = np.arange(FINE_TOP + 1)
    span = np.polyval([*coefficients[::-1], 0.0], codes)
    if step <= 0:
        raise ValueError(f"fitted coarse {edge} step {step:.3g} ps is not positive")
    if np.any(np.diff(span) <= 0):
        raise ValueError(f"fitted {edge} delay does not rise with its code")

    fit = {f"base_{edge}{pol}": float(bases.get(pol, bases[pols[0]])) for pol in (0, 1)}
    fit[f"coarse_step_{edge}"] = step
    for power, value in enumerate(coefficients, start=1):
        fit[f"{edge}_a{power}"] = float(value)
    fit[f"{edge}_rms_ps"] = float(np.sqrt(np.mean(residual ** 2)))
    return fit


def fit_line(table) -> dict:
    points = _points(table)
    params = {"corner": table["corner"], "vdd": float(table["vdd"])}
    for edge in EDGES:
        params.update(_fit_edge(points, edge))
    return params


def line_delay(params: dict, edge: str, pol, coarse, code):
    """Delay in ps of the tile edge from its launching ref edge, as the line law gives it."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    code = np.asarray(code, float)
    base = params[f"base_{edge}{int(pol)}"]
    curve = code * (params[f"{edge}_a1"] + code * (params[f"{edge}_a2"]
                                                 + code * params[f"{edge}_a3"]))
    return base + params[f"coarse_step_{edge}"] * coarse + curve


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------

def _targets(period_ps: float, phase_ps: float, low: float, high: float) -> list[float]:
    first = math.ceil((low - phase_ps) / period_ps)
    last = math.floor((high - phase_ps) / period_ps)
    return [phase_ps + count * period_ps for count in range(first, last + 1)]


def _nearest(delays: np.ndarray, target: float) -> int | None:
    # Only a code within one step of the target counts
    index = int(np.argmin(np.abs(delays - target)))
    step = np.max(np.diff(delays))
    return index if abs(delays[index] - target) <= step else None


def preset_codes(params: dict, freq_hz, duty, early_ps: float = 20.0, pol: int = 0,
                 aim: int = 64) -> dict:
    """Codes that put both tile edges early_ps ahead of their ref edges."""
    period = 1e12 / deck._positive(freq_hz, "freq_hz")
    duty = deck._number(duty, "duty")
    if pol not in (0, 1):
        raise ValueError(f"pol must be 0 or 1, got {pol!r}")

    # Phase of each edge's lock point against its launching ref edge
    phase = {"rise": 0.0, "fall": 0.0} if pol == 0 else {"rise": -duty * period,
                                                       "fall": duty * period}
    codes = np.arange(FINE_TOP + 1)
    best = None
    for coarse in range(1, COARSE_UNITS - 1):
        found = {}
        for edge in EDGES:
            delays = line_delay(params, edge, pol, coarse, codes)
            choices = []
            for lock in _targets(period, phase[edge], delays[0], delays[-1]):
                lock_code = _nearest(delays, lock)
                start_code = _nearest(delays, lock - early_ps)
                if lock_code is not None and start_code is not None:
                    choices.append((abs(lock_code - aim), start_code, lock_code))
            if not choices:
                break
            found[edge] = min(choices)
        if len(found) < 2:
            continue
        score = found["rise"][0] + found["fall"][0]
        if best is None or score < best[0]:
            best = (score, coarse, found)
    if best is None:
        raise ValueError("no coarse code puts both lock points inside the fine span")

    _, coarse, found = best
    lock = found["rise"][2]
    slope = float(np.diff(line_delay(params, "rise", pol, coarse, [lock, lock + 1]))[0]) \
        if lock < FINE_TOP else float(params["rise_a1"])
    return {"pol": pol, "coarse": coarse,
            "step": int(round(params["coarse_step_rise"] / slope)),
            "rise": found["rise"][1], "fall": found["fall"][1],
            "rise_lock": found["rise"][2], "fall_lock": found["fall"][2]}


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

def _law_model(params: dict, vdd: float) -> str:
    names = ["base_rise0", "base_rise1", "base_fall0", "base_fall1",
             "coarse_step_rise", "coarse_step_fall",
             "rise_a1", "rise_a2", "rise_a3", "fall_a1", "fall_a2", "fall_a3"]
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"line parameters lack {', '.join(missing)}")
    values = [f"+ {name:<17}= {float(params[name]):.9g}" for name in names]
    return "\n".join([f".model law line_law vdd={vdd:g}", *values])


def _detectors(vdd: float) -> str:
    delay = f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g}"
    flop = f"clk_delay={LOGIC_DELAY:g} {delay}"
    lines = [
        "* detector inputs",
        f".model edge_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay=1p fall_delay=1p)",
        "aedge_adc [ref tile] [ref_d tile_d] edge_adc",
        f".model buffer d_buffer({delay})",
        f".model inverter d_inverter({delay})",
        f".model and2 d_and({delay})",
        f".model flop d_dff({flop} ic=0)",
        f".model toggle d_tff({flop} ic=0)",
        "",
        "* rise and fall detectors",
        # The tile buffer matches the clock buffer and inverter, so that each
        # detector samples at its ref edge with no offset
        "aclk_rise ref_d clk_rise buffer",
        "aclk_fall ref_d clk_fall inverter",
        "atile tile_d tile_sample buffer",
        "adet_rise tile_sample clk_rise null null early_rise null flop",
        "adet_fall tile_sample clk_fall null null null tile_low flop",
        "afall_en [tile_low ctl_fall_en] early_fall and2",
    ]
    return "\n".join(lines + registers_and_divider())


def registers_and_divider(suffix: str = "") -> list[str]:
    """XSPICE shift and word registers and the divide-by-8, reading early_rise, early_fall,
    clk_rise and clk_fall with suffix added (the models flop and toggle must exist)."""
    lines = ["", "* shift registers at the reference rate"]
    for edge in EDGES:
        source = f"early_{edge}{suffix}"
        for bit in range(deck.WORD_BITS):
            lines.append(f"ashift_{edge}{bit} {source} clk_rise{suffix} null null "
                         f"shift_{edge}{bit} null flop")
            source = f"shift_{edge}{bit}"
    lines += ["", "* word registers on ctl_clk"]
    for edge in EDGES:
        for bit in range(deck.WORD_BITS):
            lines.append(f"aword_{edge}{bit} shift_{edge}{bit} ctl_clk null null "
                         f"word_{edge}{bit} null flop")
    lines += [
        "",
        "* divide by 8 from the falling reference edge",
        "apull one pullup",
        ".model pullup d_pullup(load=1f)",
        f"adiv0 one clk_fall{suffix} null null divide0 divide0_n toggle",
        "adiv1 one divide0_n null null divide1 divide1_n toggle",
        "adiv2 one divide1_n null null ctl_clk null toggle",
    ]
    return lines


def first_control_edge(freq_hz, duty) -> float:
    # ctl_clk rises at the fourth falling reference edge, behind the bridge,
    # the clock inverter and three toggles
    _, fall = deck.reference_edges(freq_hz, duty, START)
    return fall + 3 / float(freq_hz) + 1e-12 + 4 * 2 * LOGIC_DELAY


def model_deck(params: dict, corner: str, freq_hz, duty, cycles, preset,
               library=deck.COSIM_LIBRARY, vector_file: str = "registers.txt",
               cells: int = CELLS, maxstep: float = MAXSTEP,
               raw_file: str = "model.raw") -> str:
    vdd = deck._positive(params.get("vdd"), "params vdd")
    freq_hz = deck._positive(freq_hz, "freq_hz")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    if isinstance(cells, bool) or int(cells) != cells or cells < 2:
        raise ValueError(f"cells must be a whole number of at least 2, got {cells!r}")
    deck.register_words(preset)
    stop = START + int(cycles) / freq_hz

    chain = [f"Ncell{index} line{index - 1} line{index} delay_rise delay_fall cell"
             for index in range(1, cells)]
    chain.append(f"Ncell{cells} line{cells - 1} tile delay_rise delay_fall cell_out")
    law_ports = (["pol"] + deck.bus("coarse", COARSE_UNITS) + deck.bus("rise", deck.FINE_BITS)
                 + deck.bus("fall", deck.FINE_BITS) + ["delay_rise", "delay_fall"])
    saved = " ".join(f"v({node})" for node in SAVED)

    return "\n".join([
        f"lubin-edge behavioural loop, {corner}, {freq_hz / 1e9:.3g} GHz, "
        f"{100 * float(duty):.3g} % duty",
        "",
        "* reference",
        deck.reference_source(vdd, freq_hz, duty, "ref", START),
        "",
        "* line",
        _law_model(params, vdd),
        f".model select line_select vdd={vdd:g}",
        f".model cell delay_cell cells={cells} trim={CELL_TRIM:g}",
        f".model cell_out delay_cell cells={cells} trim={CELL_TRIM:g} high={vdd:g} width=0.2",
        *deck._wrap(["Nlaw", *law_ports, "law"]),
        "Nselect ref pol line0 select",
        *chain,
        "",
        _detectors(vdd),
        "",
        "* controller",
        deck.controller_block(vdd, library, ctl_clk="ctl_clk", word_rise="word_rise",
                              word_fall="word_fall", digital_inputs=True),
        "",
        "* reset and preset",
        deck.register_stimulus(vector_file),
        "",
        # A tight charge tolerance keeps each cell's edge to a few femtoseconds
        ".options method=trap reltol=1e-4 chgtol=1e-18",
        ".control",
        "set filetype=binary",
        f"save {saved}",
        f"tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        f"write {raw_file} {saved}",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def build_line(force: bool = False) -> Path:
    if (not force and LINE_OSDI.is_file()
            and LINE_OSDI.stat().st_mtime >= LINE_SOURCE.stat().st_mtime):
        return LINE_OSDI
    LINE_OSDI.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(LINE_SOURCE), "-o", str(LINE_OSDI)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not LINE_OSDI.is_file():
        raise RuntimeError(f"openvaf failed on {LINE_SOURCE.name}: "
                           f"{(done.stdout + done.stderr).strip()[-2000:]}")
    return LINE_OSDI


def run_deck(text: str, folder, stop: float, files: dict | None = None,
             name: str = "model", raw_file: str = "model.raw") -> raw.Waveforms:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_line()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    for file_name, content in (files or {}).items():
        (folder / file_name).write_text(content)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    return ngspice.run(deck_path.name, folder / f"{name}.log", folder / raw_file, stop, folder)


def run_model(params: dict, corner: str, freq_hz, duty, cycles, preset, folder,
              library=deck.COSIM_LIBRARY, cells: int = CELLS,
              maxstep: float = MAXSTEP) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    data = run_model_waves(params, corner, freq_hz, duty, cycles, preset, folder,
                           library, cells, maxstep)
    return data.time, data["ref"], data["tile"]


def run_model_waves(params: dict, corner: str, freq_hz, duty, cycles, preset, folder,
                    library=deck.COSIM_LIBRARY, cells: int = CELLS,
                    maxstep: float = MAXSTEP) -> raw.Waveforms:
    library = Path(library)
    if not library.is_file():
        raise FileNotFoundError(f"controller library {library} is not built")
    text = model_deck(params, corner, freq_hz, duty, cycles, preset, library,
                      cells=cells, maxstep=maxstep)
    vectors = deck.register_vectors(preset, first_control_edge(freq_hz, duty),
                                    8 / float(freq_hz))
    stop = START + int(cycles) / float(freq_hz)
    return run_deck(text, folder, stop, {"registers.txt": vectors})
