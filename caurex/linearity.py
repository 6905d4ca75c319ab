from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .converter import BITS


@dataclass(frozen=True)
class Linearity:
    counts: np.ndarray  # hits of every code 0..15
    inner: np.ndarray  # inner codes 1..14
    dnl: np.ndarray  # LSB, one per inner code
    inl: np.ndarray  # LSB, one per inner transition, see histogram_linearity
    missing: tuple[int, ...]

    @property
    def dnl_lsb(self) -> float:
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self) -> float:
        return float(np.max(np.abs(self.inl)))


def histogram_linearity(codes, bits: int = BITS, min_hits: float = 2.0) -> Linearity:
    """DNL and INL from the code histogram of a slow uniform ramp, in any order.

    The end codes 0 and 2**bits - 1 are dropped. DNL of an inner code is its count
    over the mean inner count, minus 1.
    INL convention: inl[j] is the error of the lower transition of inner code j + 1
    (inl[-1] is the upper transition of the last inner code), taken as the sum of the
    DNL of the inner codes below it minus the straight line through the first and
    last of these points, so inl[0] = inl[-1] = 0.
    """
    codes = np.asarray(codes)
    top = 2**bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("ramp record must be a non-empty 1-D list of codes")
    if not np.issubdtype(codes.dtype, np.number) or np.any(codes != np.round(codes)):
        raise ValueError("ramp record holds codes that are not whole numbers")
    codes = codes.astype(np.int64)
    outside = codes[(codes < 0) | (codes > top)]
    if outside.size:
        raise ValueError(f"code {int(outside[0])} is outside 0..{top}")

    # HISTOGRAM
    counts = np.bincount(codes, minlength=top + 1)
    inner = np.arange(1, top)
    hits = counts[1:top].astype(float)
    mean = hits.mean()
    if mean < min_hits:
        raise ValueError(
            f"ramp record too short: {mean:.3g} hits per inner code on average, {min_hits:g} needed"
        )

    # DNL AND INL
    dnl = hits / mean - 1.0
    transitions = np.concatenate(([0.0], np.cumsum(dnl)))
    position = np.arange(transitions.size)
    line = transitions[0] + (transitions[-1] - transitions[0]) * position / position[-1]
    inl = transitions - line

    missing = tuple(int(code) for code in inner[hits == 0])
    return Linearity(counts=counts, inner=inner, dnl=dnl, inl=inl, missing=missing)
