"""Small PNG plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402


def pad_eye(table, start, ui, path, corner, sample_offset=None):
    """DQ at the pad folded on the strobe's crossings at the pad, two UI wide."""
    times = table["time"]
    strobe = [t - c for t, c in zip(table["dqs_t"], table["dqs_c"])]
    edges = sorted(measure.crossings(times, strobe, 0.0, True, after=start)
                   + measure.crossings(times, strobe, 0.0, False, after=start))
    if len(edges) < 4:
        raise measure.MeasureError("too few strobe crossings to fold the eye")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    index = 0
    for edge in edges[1:-2]:
        segment_t, segment_v = [], []
        while index < len(times) and times[index] < edge - 0.5 * ui:
            index += 1
        probe = index
        while probe < len(times) and times[probe] <= edge + 1.5 * ui:
            segment_t.append((times[probe] - edge) * 1e12)
            segment_v.append(table["dq"][probe])
            probe += 1
        axes.plot(segment_t, segment_v, color="tab:blue", linewidth=0.5, alpha=0.4)
    if sample_offset is not None:
        for shift in (-ui, 0.0, ui):
            instant = sample_offset + shift
            if -0.5 * ui <= instant <= 1.5 * ui:
                axes.axvline(instant * 1e12, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("time after the strobe crossing at the pad (ps)")
    axes.set_ylabel("DQ at the pad (V)")
    axes.set_title(f"DQ pad eye, PRBS7 1.6 Gb/s, transistor lane, {corner}")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save_small(figure, path)


def save_small(figure, path, colours=64):
    """A PNG with a small palette, so that the committed plots stay small."""
    from io import BytesIO

    from PIL import Image

    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colours).save(path, optimize=True)
