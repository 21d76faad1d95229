"""Transient decks of kit cells with the options that their operating points need."""

from dawrim import spice


def deck(title, includes, body, stop, vectors, output, step, options="", initial="", shunt="1e12"):
    # The default current tolerance stalls the kit's cells at ss and -40 C with steps under
    # 1e-16 s. At -40 C the operating point of a prescaler with the EBRM as its load needs a
    # path to ground at every node (rshunt SHUNT, 1 TOhm by default) and the KLU solver, as
    # source stepping fails with the default one. A second rshunt on the same .option
    # line did not take effect at ff, so a deck that needs another value passes SHUNT.
    return (f"* {title}\n{includes}"
            f"{spice.transient_options('abstol=1e-10', f'rshunt={shunt}', options)}\n"
            "Vdd VDD 0 {vdd}\nVss VSS 0 0\n"
            f"{body}{initial}"
            ".control\n"
            f"tran {step} {stop:.6e} 0 {step}{' uic' if initial else ''}\n"
            f"wrdata {output} {' '.join(vectors)}\n"
            "rusage time\n"
            "echo DECK_DONE\n"
            ".endc\n.end\n")


def simulate(folder, includes, name, body, stop, columns, step="2p", options="", initial="",
             shunt="1e12"):
    """Run a deck and return its waveforms and the analysis time in seconds."""
    vectors = [f"v({c})" if not c.startswith("i(") else c for c in columns]
    text = deck(name, includes, body, stop, vectors, f"{name}.dat", step, options, initial, shunt)
    log = spice.run(name, text, folder)
    wave = spice.read_wrdata(folder / f"{name}.dat", columns)
    return wave, spice.measured(log, "Total analysis time (seconds)")
