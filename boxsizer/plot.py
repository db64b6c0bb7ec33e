# Datasheet charts

import functools
import io

import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

DPI = 100
SERIES = ["#1f77b4", "#ff7f0e", "#2ca02c", "#9467bd", "#8c564b", "#e377c2",
          "#bcbd22", "#17becf", "#000080", "#808000", "#00643c"]
LIMIT = "#c80000"
GRAY = "#6e6e6e"


def chart(function):
    """Draw under matplotlib's own defaults, so a local matplotlibrc cannot change a datasheet's plots."""
    @functools.wraps(function)
    def drawn(*arguments, **keywords):
        with matplotlib.style.context("default"):
            return function(*arguments, **keywords)
    return drawn


def figure(width, height, title, source):
    """A figure of width by height pixels with a title line and a source line at its top left."""
    sheet = Figure(figsize=(width / DPI, height / DPI), dpi=DPI, facecolor="white")
    FigureCanvasAgg(sheet)
    sheet.text(20 / width, 1 - 10 / height, title, fontsize=12, va="top")
    sheet.text(20 / width, 1 - 32 / height, source, fontsize=10, color=GRAY, va="top")
    return sheet


def axes(sheet, box, x_label, y_label):
    """Axes inside box (left, top, right, bottom) in pixels from the top left, with a grid."""
    width, height = sheet.get_size_inches() * DPI
    left, top, right, bottom = box
    frame = sheet.add_axes((left / width, 1 - bottom / height, (right - left) / width, (bottom - top) / height))
    frame.grid(True, color="#d7d7d7", linewidth=0.8)
    frame.set_axisbelow(True)
    frame.set_xlabel(x_label)
    frame.set_ylabel(y_label)
    return frame


def limit(frame, y, text):
    """A dashed line at a limit, named above its right end."""
    frame.axhline(y, color=LIMIT, linestyle="--", linewidth=1.5)
    frame.text(0.99, y, text, color=LIMIT, ha="right", va="bottom", transform=frame.get_yaxis_transform())


def legend(frame):
    frame.legend(loc="upper left", bbox_to_anchor=(1.03, 1.0), borderaxespad=0.0, frameon=False)


def png(sheet):
    """The figure as a PNG of at most 256 colours, with no text or time chunk."""
    drawn = io.BytesIO()
    sheet.savefig(drawn, format="png", dpi=DPI)

    # Cut the palette, because the antialiased shades of a dozen sloped lines take a chart past 100 kB
    reduced = io.BytesIO()
    Image.open(drawn).convert("RGB").quantize(256).save(reduced, format="png", optimize=True)
    return reduced.getvalue()
