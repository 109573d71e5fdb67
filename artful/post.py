"""Command line of the post steps that read a bench's run folder."""

import argparse
import sys


def run_folder(argv, module, description, figures):
    """Print the figures that figures(folder) returns, and its errors on stderr; exit 1 on any error."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("folder", help="run folder that holds the bench's wrdata files")
    args = parser.parse_args(argv)
    results, errors = figures(args.folder)
    for name, value in results:
        print(f"{name} = {value:.6f}")
    for error in errors:
        print(f"{module}: {error}", file=sys.stderr)
    return 1 if errors else 0
