# ----------------------------------------------------------------------------
# bench_environment.py  corner set-up for command bench tests
# ----------------------------------------------------------------------------


def corner_environment(folder, monkeypatch, corner, vdd, temp):
    """What sign-off hands a command bench at one corner, with made-up
    header and netlist files in folder."""
    for name in ["header.spice", "netlist.spice"]:
        (folder / name).write_text("* made up\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    return folder


def without_resistor_listing(spice, monkeypatch):
    """A stand-in simulator builds no circuit, so the resistor model's
    listing is left out."""
    monkeypatch.setattr(spice, "corrected_deck", lambda text, folder, stem: (text, []))
    monkeypatch.setattr(spice, "verify", lambda folder, bodies, stem: None)
