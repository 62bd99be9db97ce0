"""Plots of the datasheet, drawn as PNG bytes so that nothing is written until every one of them is made."""

import io

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import EngFormatter, FuncFormatter, LogLocator

SIZE_IN = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def _figure():
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.add_subplot()
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def _plain_log_y(axes):
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_locator(LogLocator(subs=(2.0, 5.0)))
    axes.yaxis.set_minor_formatter(plain)


def _png(figure, axes):
    axes.legend(fontsize=8)
    figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=DPI)
    return stream.getvalue()


def response(curves):
    """curves: {corner: (code, frequency in Hz, complex differential gain)}."""
    figure, axes = _figure()
    for corner, (code, frequency, gain) in curves.items():
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS.get(corner),
                      label=f"{corner}, code {code}")
    axes.axhline(-3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(max(axes.get_ylim()[0], -80), 5)
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.set_xlabel("frequency")
    axes.set_ylabel("differential gain (dB)")
    return _png(figure, axes)


def fc_code(model, transistors, target_mhz):
    """model: {corner: (codes, fc in MHz)}; transistors: {corner: {code: fc in MHz}}."""
    figure, axes = _figure()
    for corner, (codes, fc) in model.items():
        axes.plot(codes, fc, color=COLOURS.get(corner), linewidth=1.2, label=f"{corner}, model")
    for corner, points in transistors.items():
        codes = sorted(points)
        axes.plot(codes, [points[code] for code in codes], "o", color=COLOURS.get(corner), markersize=5,
                  label=f"{corner}, transistors")
    axes.axhline(target_mhz, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(-0.5, 31.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("fc (MHz)")
    return _png(figure, axes)


def thd_amplitude(model, transistors, amplitude, limit_db):
    """model: {corner: (output Vppd, THD in dB)}; transistors: {corner: THD in dB at amplitude}."""
    figure, axes = _figure()
    for corner, (vppd, thd) in model.items():
        axes.plot(vppd, thd, color=COLOURS.get(corner), linewidth=1.2, label=f"{corner}, model")
    for corner, thd in transistors.items():
        axes.plot([amplitude], [thd], "o", color=COLOURS.get(corner), markersize=6, label=f"{corner}, transistors")
    axes.axhline(limit_db, color="black", linestyle="--", linewidth=0.8, label=f"limit {limit_db:g} dB")
    axes.set_xlabel("differential output amplitude (Vppd)")
    axes.set_ylabel("THD at 1 MHz (dB)")
    return _png(figure, axes)


def noise(transistors, model):
    """transistors, model: {corner: (frequency in Hz, density in V/sqrt(Hz))}."""
    figure, axes = _figure()
    for corner, (frequency, density) in transistors.items():
        axes.loglog(frequency, density * 1e9, color=COLOURS.get(corner), label=f"{corner}, transistors")
    for corner, (frequency, density) in model.items():
        axes.loglog(frequency, density * 1e9, color=COLOURS.get(corner), linestyle="--", label=f"{corner}, model")
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    _plain_log_y(axes)
    axes.set_xlabel("frequency")
    axes.set_ylabel("differential output noise (nV/√Hz)")
    return _png(figure, axes)

