"""The model bench's closed-loop bandwidth and peaking over N = 8 to 16, on fits of only what the .ac takes."""

from . import cpu, fits, loop, model


def main():
    where = loop.setup(kind="peaking")
    codes = model.load_table()
    with cpu.part("fit"):
        result = fits.fit(where, transient=False, search=[n * loop.F_REF for n in model.RATIOS])
    with cpu.part("ac"):
        model.loop_figures(where.folder, result, codes)
    print(f"cpu_minutes = {cpu.minutes():.2f}")
    return 0


if __name__ == "__main__":
    cpu.command(main)
