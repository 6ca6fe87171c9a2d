"""Each bench's seconds in a sign-off run."""
import argparse
import pathlib
import sys

BEGIN = "<!-- bench-time:begin -->"
END = "<!-- bench-time:end -->"


def run_seconds(folder):
    """A run folder's span: its first file is written when the run starts (the deck), its last
    when it ends (the log). A folder with no file is an error, never a zero."""
    times = [p.stat().st_mtime for p in pathlib.Path(folder).rglob("*") if p.is_file()]
    if not times:
        raise ValueError(f"{folder}: no file, so no time")
    return max(times) - min(times)


def bench_seconds(run_dir):
    """{bench: [seconds of each run]} from RUN/spec/BENCH/RUN_FOLDER."""
    spec = pathlib.Path(run_dir) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder (run the sign-off first)")
    out = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise ValueError(f"{bench}: no run folder")
        out[bench.name] = [run_seconds(r) for r in runs]
    if not out:
        raise ValueError(f"{spec}: no bench folder")
    return out


def table(secs):
    rows = sorted(secs.items(), key=lambda kv: -sum(kv[1]))
    total = sum(sum(v) for v in secs.values())
    lines = ["| bench | runs | span seconds | longest span (s) | share |", "|---|---|---|---|---|"]
    for name, v in rows:
        lines.append(f"| {name} | {len(v)} | {sum(v):.0f} | {max(v):.0f} | "
                     f"{100 * sum(v) / total:.1f} % |")
    lines.append(f"| all | {sum(len(v) for v in secs.values())} | {total:.0f} | | 100 % |")
    return "\n".join(lines), total


def splice(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the file must hold each bench-time marker once")
    a = text.index(BEGIN) + len(BEGIN)
    return text[:a] + "\n" + body + "\n" + text[text.index(END):]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", action="append", required=True,
                    help="a sign-off run folder (build/signoff/NAME); may repeat")
    ap.add_argument("--write", help="a file with the bench-time markers to fill")
    a = ap.parse_args(argv)
    parts = []
    for run in a.run:
        body, total = table(bench_seconds(run))
        parts.append(f"From {run}: {total / 3600:.2f} hours of run spans in all. The spans overlap "
                     f"and include a run's wait behind the others, so they rank the benches and "
                     f"overstate their core-seconds:\n\n{body}")
    body = "\n\n".join(parts)
    if a.write:
        p = pathlib.Path(a.write)
        p.write_text(splice(p.read_text(), body))
        print(f"bench_time: {a.write} written")
    else:
        print(body)


if __name__ == "__main__":
    sys.exit(main())
