"""Run the P/N study."""
import argparse
import json
import os
import sys

from inskew.kit import error_exit, failure
from inskew.study import report, run


def main(argv=None):
    """Simulate unless --report-only, then write the report."""
    parser = argparse.ArgumentParser(prog="python -m inskew.study", description=__doc__)
    parser.add_argument("--workers", type=int, default=min(run.MAX_WORKERS, os.cpu_count() or 1))
    parser.add_argument("--report-only", action="store_true", help="re-write the report from build/study/results.json")
    parser.add_argument("--write-sizing", action="store_true", help="write the recommendation into cells/sizing.toml")
    args = parser.parse_args(argv)

    # check the workers
    if not 1 <= args.workers <= run.MAX_WORKERS:
        parser.error(f"--workers must be 1 to {run.MAX_WORKERS}")

    # simulate or read the last run
    results = run.BUILD / "results.json"
    try:
        if args.report_only:
            if not results.is_file():
                raise SystemExit(f"study: {results} not found; run the study first")
            res = json.loads(results.read_text())
        else:
            res = run.simulate(args.workers)
            res["run"]["command"] = " ".join(["python -m inskew.study", *(sys.argv[1:] if argv is None else argv)])
            run.BUILD.mkdir(parents=True, exist_ok=True)
            results.write_text(json.dumps(res, indent=1))

        # write the report
        report.write(res, write_sizing=args.write_sizing)
    except Exception as err:
        # A kit error gives one line; any other keeps its traceback.
        if not failure(err):
            raise
        return error_exit("study", err, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
