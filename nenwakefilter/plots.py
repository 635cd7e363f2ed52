# Datasheet plots

from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .curves import EdgeCurve, ModelComparison, Responses, TemperatureCurve, ThdPoint, TwoChannel  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = ("#1f5fbf", "#d0601a", "#2a9a3a", "#a03090")


def _figure(title: str):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", color="#dddddd", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def _save(figure, path, caption: str) -> Path:
    # Print the generator and the run under the plot, so the file names its own source
    figure.text(0.01, 0.01, caption, fontsize=6, color="#555555", ha="left", va="bottom", linespacing=1.4)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def draw_response(responses: Responses, f0_hz: dict[int, float], picked: int, path, caption: str) -> Path:
    figure, axes = _figure("Channel response at tt, 27 °C, 0.5 V")
    for colour, (code, gain) in zip(COLOURS, responses.gains.items()):
        label = f"code {code}{' (picked)' if code == picked else ''}, f0 {f0_hz[code]:.0f} Hz"
        axes.semilogx(responses.frequency, gain, color=colour, linewidth=1.2, label=label)
    axes.set_xlim(responses.frequency[0], responses.frequency[-1])
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Gain, OUT over IN (dB)", fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    return _save(figure, path, caption)


def draw_two_channel(table: TwoChannel, labels: dict[str, str], tones_hz: dict[str, float], path, caption: str) -> Path:
    figure, axes = _figure("Both channels of the two-tone top at tt, 27 °C, 0.5 V")
    outputs = {"4k": "OUT", "2k": "OUT2"}
    for colour, (channel, gain) in zip(COLOURS, table.gains.items()):
        axes.semilogx(table.frequency, gain, color=colour, linewidth=1.2, label=f"{outputs[channel]}, {labels[channel]}")
    for colour, (channel, tone) in zip(COLOURS, tones_hz.items()):
        axes.axvline(tone, color=colour, linestyle=":", linewidth=0.8)
    axes.set_xlim(table.frequency[0], table.frequency[-1])
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Gain over IN (dB)", fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    return _save(figure, path, caption)


def draw_temperature(curves: dict[str, tuple[str, TemperatureCurve]], limits: tuple[float, float], path, caption: str) -> Path:
    figure, axes = _figure("f0 over temperature, code picked at 27 °C and 0.5 V held")
    for colour, (corner, (label, curve)) in zip(COLOURS, curves.items()):
        axes.plot(curve.temperature, curve.f0_hz, "o-", color=colour, markersize=3, linewidth=1.2, label=label)
    for limit in limits:
        axes.axhline(limit, color="#aa0000", linestyle="--", linewidth=0.8)
    axes.text(1, limits[1], f"limit {limits[1]:g} Hz", fontsize=7, color="#aa0000", va="bottom")
    axes.text(1, limits[0], f"limit {limits[0]:g} Hz", fontsize=7, color="#aa0000", va="bottom")
    axes.set_xlabel("Temperature (°C)", fontsize=9)
    axes.set_ylabel("f0 (Hz)", fontsize=9)
    axes.legend(fontsize=8, loc="center right")
    return _save(figure, path, caption)


def draw_slew(edges: dict[str, list[tuple[EdgeCurve, float]]], path, caption: str) -> Path:
    figure, axes = _figure("X into 10 pF, 100 mV step on Y, tt")
    for colour, (conveyor, curves) in zip(COLOURS, edges.items()):
        for edge, rate in curves:
            style = "-" if edge.direction > 0 else "--"
            word = "rising" if edge.direction > 0 else "falling"
            axes.plot(
                edge.time * 1e6, edge.fraction, style, color=colour, linewidth=1.2,
                label=f"{conveyor}, {word}, {rate:.1f} V/ms",
            )
    axes.set_xlabel("Time from the step on Y (µs)", fontsize=9)
    axes.set_ylabel("X, fraction of its settled step", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    return _save(figure, path, caption)


def draw_noise(frequency, density, band: tuple[float, float], total_uvrms: float, path, caption: str) -> Path:
    figure, axes = _figure("Output noise density at tt, 27 °C, 0.5 V (.noise)")
    axes.loglog(frequency, np.asarray(density) * 1e9, color=COLOURS[0], linewidth=1.2)
    axes.axvspan(band[0], band[1], color="#f0d090", alpha=0.4, label=f"{band[0] / 1e3:g} to {band[1] / 1e3:g} kHz: {total_uvrms:.1f} µVrms")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Noise at OUT (nV/√Hz)", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    return _save(figure, path, caption)


def draw_thd(points: list[ThdPoint], limit_pct: float, path, caption: str) -> Path:
    figure, axes = _figure("THD at OUT against amplitude, 4 kHz tone, tt")
    amplitude = [point.amplitude_mvpp for point in points]
    axes.plot(amplitude, [point.thd_pct for point in points], "o-", color=COLOURS[0], markersize=3, label="THD")
    axes.plot(amplitude, [point.h2_pct for point in points], "s--", color=COLOURS[1], markersize=3, label="H2")
    axes.plot(amplitude, [point.h3_pct for point in points], "^--", color=COLOURS[2], markersize=3, label="H3")
    axes.axhline(limit_pct, color="#aa0000", linestyle="--", linewidth=0.8, label=f"stretch limit {limit_pct:g} %")
    axes.set_xlabel("Source amplitude (mVpp)", fontsize=9)
    axes.set_ylabel("Distortion (% of the fundamental)", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    return _save(figure, path, caption)


def draw_model(model, transistors, comparison: ModelComparison, code: int, path, caption: str) -> Path:
    """Gain of the model and of the transistors, each a (frequency Hz, gain dB) table, at one code."""
    figure, axes = _figure(f"Model against the transistors, code {code}, tt")
    axes.semilogx(transistors[0], transistors[1], color=COLOURS[0], linewidth=1.4,
                  label=f"transistors, f0 {comparison.transistor_f0_hz:.0f} Hz")
    axes.semilogx(model[0], model[1], "--", color=COLOURS[1], linewidth=1.2,
                  label=f"Verilog-A model, f0 {comparison.model_f0_hz:.0f} Hz ({comparison.f0_error_pct:+.2f} %)")
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Gain, OUT over IN (dB)", fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    return _save(figure, path, caption)
