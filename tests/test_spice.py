import os
import threading

from dawrim import spice


def test_spiceinit_loads_the_kit_once_and_keeps_a_good_file(tmp_path):
    spice.spiceinit(tmp_path)
    first = (tmp_path / ".spiceinit").stat().st_ino
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text and f"osdi {spice.OSDI}" in text
    spice.spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_ino == first


def test_spiceinit_replaces_a_garbled_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=8\n")
    spice.spiceinit(tmp_path)
    assert f"osdi {spice.OSDI}" in (tmp_path / ".spiceinit").read_text()


def test_spiceinit_is_never_seen_part_written(tmp_path):
    spice.spiceinit(tmp_path)
    seen, stop = [], threading.Event()

    def read():
        while not stop.is_set():
            seen.append((tmp_path / ".spiceinit").read_text())

    def rewrite(k):
        for n in range(200):
            # a stale file, put in place whole, so that every call writes
            stale = tmp_path / f"stale{k}"
            stale.write_text("stale\n")
            os.replace(stale, tmp_path / ".spiceinit")
            spice.spiceinit(tmp_path)

    reader = threading.Thread(target=read)
    reader.start()
    writers = [threading.Thread(target=rewrite, args=(k,)) for k in range(4)]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join()
    stop.set()
    reader.join()
    assert seen
    assert all(text == "stale\n" or f"osdi {spice.OSDI}" in text for text in seen)
    assert f"osdi {spice.OSDI}" in (tmp_path / ".spiceinit").read_text()
