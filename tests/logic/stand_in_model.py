"""Bit-level lane with the model's interface, used until krivt.model is in the tree."""

import dataclasses
import json
import math
import random
from collections import deque
from dataclasses import dataclass, field

SLICERS = ("ep", "em", "op", "om")


@dataclass
class Params:
    latency_words: int = 6
    ui_ps: float = 625.0
    dqs_step_ps: float = 40.0
    # sampling instant at code 0 after the start of a bit
    dqs_zero_ps: float = 60.0
    eye_width_ui: float = 0.7
    main_mv: float = 200.0
    h1_mv: float = 40.0
    trim_step_mv: float = 2.9
    gain2_ratio: float = 2.0
    noise_mv: float = 2.0

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        return cls(**{key: value for key, value in data.items() if key in
                      {f.name for f in dataclasses.fields(cls)}})


@dataclass
class Codes:
    dqs: int = 16
    ref: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})
    cal: bool = False
    gain2: bool = False
    force: int = 0


def prbs7(state):
    while True:
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        yield bit


class Lane:
    def __init__(self, params, seed=1, offsets_mv=None, data="prbs7", stuck=None):
        self.params = params
        self.random = random.Random(seed)
        self.offsets = {name: 0.0 for name in SLICERS}
        self.offsets.update(offsets_mv or {})
        self.data = data
        self.stuck = stuck
        self.source = prbs7(1 + seed % 127)
        self.bits = deque([0, 0])
        self.pending = deque()
        self.last = 0

    def _bit(self):
        return 0 if self.data == "zeros" else next(self.source)

    def word(self, codes):
        p = self.params
        self.pending.append(dataclasses.replace(codes, ref=dict(codes.ref)))
        if len(self.pending) > p.latency_words:
            self.pending.popleft()
        applied = self.pending[0]
        instant = p.dqs_zero_ps + applied.dqs * p.dqs_step_ps
        shift = math.floor(instant / p.ui_ps)
        phase = instant / p.ui_ps - shift - 0.5
        opening = max(0.0, 1.0 - abs(phase) / (p.eye_width_ui / 2))
        step = p.trim_step_mv * (p.gain2_ratio if applied.gain2 else 1.0)
        out = 0
        for position in range(16):
            self.bits.append(self._bit())
            while len(self.bits) > 4:
                self.bits.popleft()
            # bits[-1] newest; the sampled bit sits `shift` behind the newest one
            now, before, after = self.bits[-2], self.bits[-3], self.bits[-1]
            level = opening * p.main_mv * (2 * now - 1) + p.h1_mv * (2 * before - 1)
            if opening == 0.0:
                level = self.random.choice((-1, 1)) * p.main_mv
            if applied.cal:
                level = 0.0
            level += self.random.gauss(0.0, p.noise_mv)
            even = "e" if position % 2 == 0 else "o"
            if applied.force == 1 or (applied.force == 0 and self.last):
                name = even + "p"
            else:
                name = even + "m"
            threshold = self.offsets[name] + applied.ref[name] * step
            bit = 1 if level > threshold else 0
            if self.stuck is not None:
                bit = self.stuck
            self.last = bit
            out |= bit << position
        return out
