#------------------------------------------------------------------------------
# plots.py - the datasheet's curves from one sign-off run
#------------------------------------------------------------------------------
# usage   python3 scripts/plots.py RUN DOC [GDS]
#         RUN: a run's folder, e.g. build/signoff/murex-vref; DOC: doc;
#         GDS: the drawn core, default build/layout/ptat.gds (make layout)
# needs   matplotlib, KLayout's Python module
# Each curve is read from files the benches leave in RUN/spec/BENCH/CASE/; a
# missing file stops the script.
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typ", "slow_cold", "fast_hot"]
SIZE    = (5.0, 3.2)
DPI     = 110


def need(path):
    if not os.path.isfile(path):
        sys.exit("plots.py: no %s" % path)
    return path


def columns(path, skip_header=False):
    """Whitespace or comma separated numbers, column by column."""
    rows = []
    with open(need(path)) as f:
        for k, line in enumerate(f):
            if skip_header and k == 0:
                continue
            parts = line.replace(",", " ").split()
            if parts:
                rows.append([float(p) for p in parts])
    if not rows:
        sys.exit("plots.py: %s holds no numbers" % path)
    return list(zip(*rows))


def save(fig, doc, name):
    fig.tight_layout()
    fig.savefig(os.path.join(doc, name), dpi=DPI)
    plt.close(fig)
    print("plots.py: wrote %s" % os.path.join(doc, name))


# ---- Curves ---------------------------------------------------------------------
# name: (case folder, file, header line, x scale, y scale, log x, marker, title, x label,
#        y label); one curve a corner, read from RUN/spec/BENCH/CASE/FILE
CURVES = {
    "vref_temp.png":  ("tc/{c}", "tc_float.csv", True, 1, 1e3, False, ".",
                       "VREF after a 27 C trim, test pin floating", "temperature, C", "VREF, mV"),
    "trim_codes.png": ("trim/{c}_temp_27_vdd_1.2", "trim_codes.csv", True, 1, 1e3, False, "o",
                       "VREF against the trim code, 27 C, 1.2 V", "trim code", "VREF, mV"),
    "psrr.png":       ("psrr/{c}", "psrr.csv", False, 1, -1, True, None,
                       "supply rejection, nominal code", "frequency, Hz", "PSRR, dB"),
    "startup.png":    ("startup/{c}_temp_27_vdd_1.2", "startup.csv", False, 1e6, 1e3, False, None,
                       "start-up, 27 C, 1.2 V", "time from the start of the 10 us ramp, us",
                       "VREF, mV"),
}


def curves(spec, doc, name):
    case, fname, header, kx, ky, logx, marker, title, xlabel, ylabel = CURVES[name]
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        x, y = columns(os.path.join(spec, case.format(c=corner), fname), skip_header=header)
        pts = sorted(zip(x, y))
        draw = ax.semilogx if logx else ax.plot
        draw([kx * p[0] for p in pts], [ky * p[1] for p in pts], marker=marker, label=corner)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both" if logx else "major", alpha=0.3)
    ax.legend()
    save(fig, doc, name)


# ---- Layout ---------------------------------------------------------------------
#          GDS      colour     name
SHOWN = {(1, 0):   0x2e8b57,  # Activ
         (5, 0):   0xd62728,  # GatPoly
         (31, 0):  0xe8d44d,  # NWell
         (8, 0):   0x1f77b4,  # Metal1
         (10, 0):  0x9467bd,  # Metal2
         (30, 0):  0x17becf,  # Metal3
         (50, 0):  0xff7f0e,  # Metal4
         (67, 0):  0x8c564b,  # Metal5
         (36, 0):  0x7f7f7f,  # MIM
         (126, 0): 0x404040}  # TopMetal1


def layout(gds, doc):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(need(gds), True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if props.visible:
            props.fill_color = props.frame_color = SHOWN[key]
            props.dither_pattern = 5
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    view.save_image(os.path.join(doc, "layout.png"), 900, 800)
    print("plots.py: wrote %s" % os.path.join(doc, "layout.png"))


if len(sys.argv) not in (3, 4):
    sys.exit("usage: python3 scripts/plots.py RUN DOC [GDS]")
spec = os.path.join(sys.argv[1], "spec")
for name in CURVES:
    curves(spec, sys.argv[2], name)
layout(sys.argv[3] if len(sys.argv) == 4 else "build/layout/ptat.gds", sys.argv[2])
