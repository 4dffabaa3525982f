"""Flip-flop outputs down to the decoder's input pins through a channel between them.

Each net comes down from its flip-flop on a Metal4 vertical (x_from) and must reach a
horizontal Metal3 pin of the decoder row (x range, y). It drops on its own Metal4 vertical
(x_to) inside the pin's range, where the pin leaves room for the Via3 end caps; if x_from
already lies there, one straight vertical does it. Otherwise a Metal3 track of the channel
joins the two verticals. Every Metal4 vertical is at least a Metal4 pitch from every other
one, so they never meet whatever their lengths; Metal3 tracks are packed left-edge first.
"""
from __future__ import annotations

from dataclasses import dataclass

from .top import CAP, MIN_LEN, Top

PITCH = 410      # Metal4 / Metal3 wire pitch: 200 wide + 210 space


@dataclass
class Net:
    name: str
    x_from: int               # the Metal4 vertical coming down from above
    pin: tuple[int, int, int]  # decoder pin: x0, x1, y (Metal3, horizontal)
    x_to: int = 0
    track: int | None = None  # channel track, None if straight down


def _pick(lo_: int, hi: int, want: int, taken: list[int]) -> int:
    """The x in [lo_, hi] (5 nm grid) nearest `want` at least PITCH from every taken x."""
    best = None
    for x in sorted(set([min(max(want, lo_), hi)] + [t + d for t in taken for d in (-PITCH, PITCH)]
                        + [lo_, hi])):
        x -= x % 5
        if lo_ <= x <= hi and all(abs(x - t) >= PITCH for t in taken):
            if best is None or abs(x - want) < abs(best - want):
                best = x
    if best is None:
        raise ValueError(f"no room for a Metal4 drop in [{lo_}, {hi}]")
    return best


def plan(nets: list[Net]) -> int:
    """Choose every drop and track; returns the number of channel tracks."""
    taken = [n.x_from for n in nets]
    for n in nets:
        x0, x1, _ = n.pin
        lo_, hi = x0 + CAP, x1 - CAP
        if lo_ <= n.x_from <= hi:
            n.x_to = n.x_from
            continue
        n.x_to = _pick(lo_, hi, n.x_from, taken)
        taken.append(n.x_to)
    ends: list[int] = []
    for n in sorted((n for n in nets if n.x_to != n.x_from), key=lambda n: min(n.x_from, n.x_to)):
        a, b = _span(n)
        for k, e in enumerate(ends):
            if e + PITCH <= a:
                ends[k], n.track = b, k
                break
        else:
            ends.append(b)
            n.track = len(ends) - 1
    return len(ends)


def _span(n: Net) -> tuple[int, int]:
    a, b = sorted((n.x_from, n.x_to))
    a, b = a - CAP, b + CAP
    if b - a < MIN_LEN:
        a -= (MIN_LEN - (b - a)) // 2
        b = a + MIN_LEN
    return a, b


def draw(top: Top, nets: list[Net], y_from: dict[str, int], track_y) -> None:
    """y_from: where each net's Metal4 starts (its Via3 at the flip-flop is the caller's);
    track_y(k): y of channel track k."""
    for n in nets:
        _, _, y_pin = n.pin
        top.via(3, n.x_to, y_pin, "h", "v")
        if n.track is None:
            top.wire("Metal4", (n.x_from, y_from[n.name]), (n.x_from, y_pin))
            continue
        y = track_y(n.track)
        a, b = _span(n)
        top.rect("Metal3", a, y - 100, b, y + 100)
        top.via(3, n.x_from, y, "h", "v")
        top.via(3, n.x_to, y, "h", "v")
        top.wire("Metal4", (n.x_from, y_from[n.name]), (n.x_from, y))
        top.wire("Metal4", (n.x_to, y), (n.x_to, y_pin))


def decoder_output_pins(top, dec_pins, xdec: int, ydec: int) -> None:
    """The block's q0..q3 pins on the decoder's b0..b3 (Metal3), placed at (xdec, ydec)."""
    for b in range(4):
        (x0, y0), (x1, y1) = dec_pins[f"b{b}"]
        top.pin(f"q{b}", "Metal3", xdec + int(x0), ydec + int(y0), xdec + int(x1), ydec + int(y1))
