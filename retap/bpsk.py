# ==============================================================================
# bpsk.py  DB-BPSK block bench on the whole circuit
# ==============================================================================
import re
import sys

from retap.cal import ROOT, BenchError, corner, printed, run_settled

FIGURES = ("n0_still_mv", "tap16_still_mv", "stage_ps", "inserted_ps", "delay_err_pct")


def deck(env):
    """benches/bpsk.sp with the corner's models and cells, and the project's includes made absolute."""
    title, _, body = (ROOT / "benches" / "bpsk.sp").read_text().partition("\n")
    body = re.sub(r"(?m)^(\.include\s+)(spice/)", rf"\g<1>{ROOT}/\g<2>", body)
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      ".option rshunt=1e10 klu", body])


def main():
    try:
        env = corner()
        log = run_settled(deck(env), env["dir"] / "bpsk", "bpsk", measures_may_fail=True)
    except BenchError as error:
        print(f"bpsk: {error}", file=sys.stderr)
        return 1

    # A figure whose measure found nothing is left out, so its row fails as not measured.
    for name in FIGURES:
        try:
            print(f"{name} = {printed(log, name):.6g}")
        except BenchError as error:
            print(f"bpsk: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
