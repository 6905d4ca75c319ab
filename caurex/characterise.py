from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .converter import LSB, VIN_LOW
from .threshold import BisectError, threshold_from_bisection

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CHARACTERISED_TAPS = (1, 8, 15)
BOLTZMANN = 1.380649e-23
SAMPLING_CAP = 150e-15  # Cs, 10 x 10 um cmim at 1.5 fF/um2
KTC_SAMPLES = 4  # tap and VIN on Cs, and both autozero clamps opening on the preamp inputs


class CharacteriseError(RuntimeError):
    """A characterisation run that failed, or a log that lacks or garbles a figure."""


@dataclass(frozen=True)
class Corner:
    """What the sign-off command hands a command bench, read from the environment."""

    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    speed: int
    fclk_mhz: float | None
    seed: int | None

    @classmethod
    def from_environment(cls, environ=None) -> Corner:
        environ = os.environ if environ is None else environ
        try:
            header = Path(environ["SIGNOFF_HEADER"])
            netlist = Path(environ["SIGNOFF_NETLIST"])
            folder = Path(environ.get("SIGNOFF_DIR") or ".")
            vdd = float(environ["SIGNOFF_VDD"])
            temp = float(environ["SIGNOFF_TEMP"])
            speed = int(float(environ["SIGNOFF_SPEED"]))
        except KeyError as missing:
            raise CharacteriseError(f"environment variable {missing.args[0]} is not set") from None
        except ValueError as problem:
            raise CharacteriseError(f"bad corner setting in the environment ({problem})") from None
        fclk = environ.get("SIGNOFF_FCLK_MHZ")
        seed = environ.get("SIGNOFF_SEED")
        if speed not in (0, 1):
            raise CharacteriseError(f"SIGNOFF_SPEED is {speed}, not 0 or 1")
        for path in (header, netlist):
            if not path.is_file():
                raise CharacteriseError(f"{path}: no such file")
        return cls(
            name=environ.get("SIGNOFF_CORNER", "unnamed"),
            header=header,
            netlist=netlist,
            folder=folder,
            vdd=vdd,
            temp=temp,
            speed=speed,
            fclk_mhz=float(fclk) if fclk else None,
            seed=int(seed) if seed else None,
        )


# DECKS AND RUNS

def mismatch_header(header: str, seed: int) -> str:
    """The corner header with each model section's mismatch variant and a fixed seed."""
    lines = []
    swapped = 0
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(2).endswith("_mismatch") and re.search(r"corner(MOSlv|RES|CAP)\.lib", line):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            swapped += 1
        seeded = re.match(r"^\.option\s+(.*)$", line, re.IGNORECASE)
        if seeded and re.search(r"\bseed\s*=", seeded.group(1)):
            rest = re.sub(r"\bseed\s*=\s*\S+", "", seeded.group(1)).strip()
            if rest:
                lines.append(f".option {rest}")
            continue
        lines.append(line)
    if swapped != 3:
        raise CharacteriseError(f"header has {swapped} of the 3 model sections that carry mismatch")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def compose(title: str, header: Path, netlist: Path, body: str, *, fixture: bool = False, params=()) -> str:
    lines = [title, f".include {header}", f".include {netlist}"]
    if fixture:
        lines.append(f".include {ROOT / 'benches' / 'slice_fixture.inc'}")
    lines += [f".{kind} {name}={value}" for kind, name, value in params]
    return "\n".join(lines) + "\n" + body


@dataclass
class DeckRun:
    """One ngspice run on one thread, started in the deck's folder and judged by its exit and log."""

    process: subprocess.Popen
    path: Path
    log: Path

    def finish(self) -> list[str]:
        """Wait for the run and return its log lines."""
        returncode = self.process.wait()
        lines = self.log.read_text(errors="replace").splitlines()
        if returncode != 0:
            tail = " | ".join(lines[-3:])
            raise CharacteriseError(f"{self.path}: ngspice exited with {returncode} ({tail})")
        for line in lines:
            if re.match(r"^\s*Error\b", line) or "simulation(s) aborted" in line:
                raise CharacteriseError(f"{self.log}: {line.strip()}")
        return lines

    def stop(self) -> None:
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()


def start_deck(folder: Path, name: str, deck: str) -> DeckRun:
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path.resolve())], cwd=path.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
    return DeckRun(process, path, log)


def run_deck(folder: Path, name: str, deck: str) -> list[str]:
    """Run one deck with ngspice in folder, one thread, and return its log lines."""
    return start_deck(folder, name, deck).finish()


def _numbers(line: str, count: int, source: str) -> list[float]:
    tokens = line.split()[1:]
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise CharacteriseError(f"{source}: garbled line {line.strip()!r}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise CharacteriseError(f"{source}: garbled line {line.strip()!r}")
    return values


def tagged(lines, tag: str, count: int, source: str) -> list[list[float]]:
    """The numbers of every '<tag> n1 .. n_count' line, in log order."""
    return [_numbers(line, count, source) for line in lines if line.split()[:1] == [tag]]


# LADDER

def parse_ladder(lines, source: str = "<log>") -> np.ndarray:
    """Tap voltages 0..16 (VREFN node, taps 1..15, VREFP node) from 'tap k shift' lines.

    Each line gives the node's distance from its ideal level 0.35 V + k x 31.25 mV.
    """
    taps = {}
    for index, shift in tagged(lines, "tap", 2, source):
        if index != round(index) or not 0 <= index <= 16 or int(index) in taps:
            raise CharacteriseError(f"{source}: bad or repeated tap {index}")
        taps[int(index)] = VIN_LOW + index * LSB + shift
    if sorted(taps) != list(range(17)):
        raise CharacteriseError(f"{source}: taps {sorted(set(range(17)) - set(taps))} missing")
    volts = np.array([taps[index] for index in range(17)])
    if np.any(np.diff(volts) <= 0.0):
        raise CharacteriseError(f"{source}: ladder taps do not rise from VREFN to VREFP")
    return volts


def ladder_taps(corner: Corner, header: Path | None = None, name: str = "ladder") -> np.ndarray:
    deck = compose("Caurex ladder operating point", header or corner.header, corner.netlist,
                   (DECKS / "ladder.sp").read_text())
    return parse_ladder(run_deck(corner.folder, name, deck), str(corner.folder / f"{name}.log"))


# SLICE

@dataclass(frozen=True)
class SliceFigures:
    tap_index: int
    tap: float  # V, tap seen by the slice
    steady: float  # V, threshold with VIN held
    after_low: float | None  # V, threshold after a sample at VREFN, None when not searched
    after_high: float | None  # V, threshold after a sample at VREFP, None when not searched
    decision_1mv: float  # s
    decision_10mv: float  # s

    @property
    def offset(self) -> float:
        return self.steady - self.tap

    @property
    def memory_characterised(self) -> bool:
        return self.after_low is not None and self.after_high is not None

    @property
    def memory_low(self) -> float:
        if self.after_low is None:
            raise CharacteriseError(f"memory term of tap {self.tap_index} was not characterised")
        return self.after_low - self.steady

    @property
    def memory_high(self) -> float:
        if self.after_high is None:
            raise CharacteriseError(f"memory term of tap {self.tap_index} was not characterised")
        return self.after_high - self.steady

    @property
    def tau(self) -> float:
        """Regeneration time constant from the delays at 1 and 10 mV."""
        return (self.decision_1mv - self.decision_10mv) / math.log(10.0)


# widest final bracket of each search: the steady one cuts 20 mV into 64 cells and the rail ones
# 24 mV into 128, and VIN is printed to six digits, which widens a bracket by up to 1 uV
STEADY_CELL = 0.02 / 64
RAIL_CELL = 0.024 / 128
PRINT_SLACK = 1.5e-6


def bracket(steps, source: str, max_bracket: float | None = None) -> float:
    """Midpoint of the highest input decided 0 and the lowest decided 1."""
    try:
        return threshold_from_bisection(steps, min_steps=1, max_bracket=max_bracket).volts
    except BisectError as problem:
        raise CharacteriseError(f"{source}: {problem}") from None


def parse_slice(lines, tap_index: int, source: str = "<log>", searches: int = 3, decisions: bool = True) -> SliceFigures:
    taps = [values[0] for values in tagged([line.replace("=", " ") for line in lines], "tap_volts", 1, source)]
    if len(taps) != 1:
        raise CharacteriseError(f"{source}: {len(taps)} tap_volts lines, 1 expected")
    steps = {search: [] for search in range(searches)}
    for search, vin, decision in tagged(lines, "bisect", 3, source):
        if search not in steps or decision not in (0.0, 1.0):
            raise CharacteriseError(f"{source}: bad bisect line for search {search}")
        steps[int(search)].append((vin, int(decision)))
    thresholds = [
        bracket(steps[search], f"{source} search {search}", (RAIL_CELL if search else STEADY_CELL) + PRINT_SLACK)
        for search in range(searches)
    ]
    if searches == 1:
        thresholds += [None, None]

    delays = {}
    for overdrive, delay in tagged(lines, "decision", 2, source):
        delays.setdefault(round(overdrive * 1e3), []).append(delay)
    found = sorted(overdrive for overdrive, times in delays.items() for _ in times)
    if decisions and found != [1, 10]:
        raise CharacteriseError(f"{source}: decision times at 1 and 10 mV expected once each, found {found}")
    if not decisions and found:
        raise CharacteriseError(f"{source}: decision times at {found} mV found where none were run")
    return SliceFigures(
        tap_index=tap_index,
        tap=taps[0],
        steady=thresholds[0],
        after_low=thresholds[1],
        after_high=thresholds[2],
        decision_1mv=delays[1][0] if decisions else math.nan,
        decision_10mv=delays[10][0] if decisions else math.nan,
    )


def characterise_slice(corner: Corner, tap_index: int, tap_guess: float, memory: bool = True) -> SliceFigures:
    name = f"slice{tap_index}"
    searches = 3 if memory else 1
    title = "thresholds, memory and decision time" if memory else "steady threshold and decision time"
    deck = compose(
        f"Caurex slice at tap {tap_index}: {title}",
        corner.header,
        corner.netlist,
        (DECKS / "slice.sp").read_text(),
        fixture=True,
        params=[("param", "tapindex", tap_index), ("csparam", "tapguess", f"{tap_guess:.6f}"),
                ("csparam", "searches", searches), ("csparam", "decisions", 1)],
    )
    lines = run_deck(corner.folder, name, deck)
    return parse_slice(lines, tap_index, str(corner.folder / f"{name}.log"), searches=searches)


def seeded_header(corner: Corner, seed: int) -> Path:
    """The corner header of one mismatch draw, written into the draw's own folder."""
    header = corner.folder / f"mismatch{seed}" / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(mismatch_header(corner.header.read_text(), seed))
    return header


def threshold_sample(corner: Corner, header: Path, seed: int, tap_index: int, tap_guess: float) -> SliceFigures:
    """Steady threshold of one mismatch draw, beside its seeded header."""
    folder = header.parent
    deck = compose(
        f"Caurex slice threshold, mismatch draw {seed}",
        header,
        corner.netlist,
        (DECKS / "slice.sp").read_text(),
        fixture=True,
        params=[("param", "tapindex", tap_index), ("csparam", "tapguess", f"{tap_guess:.6f}"),
                ("csparam", "searches", 1), ("csparam", "decisions", 0)],
    )
    lines = run_deck(folder, "threshold", deck)
    return parse_slice(lines, tap_index, str(folder / "threshold.log"), searches=1, decisions=False)


# NOISE

@dataclass(frozen=True)
class NoiseFigures:
    gain: float
    output_v: float  # rms, V
    temp: float  # C

    @property
    def preamp_v(self) -> float:
        return self.output_v / self.gain

    @property
    def sampled_v(self) -> float:
        return math.sqrt(KTC_SAMPLES * BOLTZMANN * (self.temp + 273.15) / SAMPLING_CAP)

    @property
    def input_v(self) -> float:
        """Estimate of the slice's input-referred rms noise.

        Output offset storage samples the preamp noise on Cc and adds a fresh one at the decision,
        so the preamp term counts twice in power, and each of the kT/C samples once.
        """
        return math.sqrt(2.0 * self.preamp_v**2 + self.sampled_v**2)


def parse_noise(lines, temp: float, source: str = "<log>") -> NoiseFigures:
    gains = tagged(lines, "noise_gain", 1, source)
    totals = tagged(lines, "noise_output_v", 1, source)
    if len(gains) != 1 or len(totals) != 1:
        raise CharacteriseError(f"{source}: noise_gain and noise_output_v expected once each")
    if gains[0][0] <= 1.0 or totals[0][0] <= 0.0:
        raise CharacteriseError(f"{source}: gain {gains[0][0]} or noise {totals[0][0]} out of range")
    return NoiseFigures(gain=gains[0][0], output_v=totals[0][0], temp=temp)


def noise(corner: Corner) -> NoiseFigures:
    deck = compose("Caurex preamplifier noise", corner.header, corner.netlist, (DECKS / "noise.sp").read_text())
    return parse_noise(run_deck(corner.folder, "noise", deck), corner.temp, str(corner.folder / "noise.log"))


# WHOLE CHARACTERISATION

@dataclass
class Characterisation:
    ladder: np.ndarray  # V, nodes 0..16
    slices: dict[int, SliceFigures] = field(default_factory=dict)
    noise: NoiseFigures | None = None

    def interpolate(self, values: dict[int, float]) -> np.ndarray:
        """A figure at every tap 1..15, linear in the tap index between the characterised taps."""
        known = sorted(values)
        return np.interp(np.arange(1, 16), known, [values[index] for index in known])

    @property
    def memory_characterised(self) -> bool:
        searched = {s.memory_characterised for s in self.slices.values()}
        if len(searched) != 1:
            raise CharacteriseError("the memory term was searched at some characterised taps only")
        return searched.pop()

    def slice_table(self) -> list[tuple[int, float, float, float, float, float]]:
        """(k, tap, offset, noise, memory_low, memory_high) for the model, taps 1..15.

        Without the rail searches the memory term is held at zero. That suits a clocked ramp only,
        whose previous sample is within an LSB of the present one.
        """
        offsets = self.interpolate({k: s.offset for k, s in self.slices.items()})
        if self.memory_characterised:
            lows = self.interpolate({k: s.memory_low for k, s in self.slices.items()})
            highs = self.interpolate({k: s.memory_high for k, s in self.slices.items()})
        else:
            lows = highs = np.zeros(15)
        noise_v = self.noise.input_v if self.noise else 0.0
        return [
            (k, float(self.ladder[k]), float(offsets[k - 1]), noise_v, float(lows[k - 1]), float(highs[k - 1]))
            for k in range(1, 16)
        ]

    @property
    def decision_1mv(self) -> float:
        return max(s.decision_1mv for s in self.slices.values())

    @property
    def tau(self) -> float:
        return max(s.tau for s in self.slices.values())


def characterise(corner: Corner, taps=CHARACTERISED_TAPS, memory: bool = True) -> Characterisation:
    """The model's transistor figures. With memory = False the searches after a sample at a rail are left out."""
    result = Characterisation(ladder=ladder_taps(corner))
    for index in taps:
        result.slices[index] = characterise_slice(corner, index, float(result.ladder[index]), memory)
    result.noise = noise(corner)
    return result
