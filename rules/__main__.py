# ============================================================================
# __main__.py          LU.b and wide-line spacing of a GDS file
# ============================================================================

import argparse
import sys

from rules import Result, RulesError, latchup, read, spacing

PASS, VIOLATION, NOT_RUN = 0, 1, 2


def results(sheet):
    """Every rule's result on one layout."""
    try:
        first = latchup.check(sheet)
    except RulesError as error:
        first = Result(latchup.NAME, latchup.LIMIT, None, latchup.MEANING, error=str(error))
    return [first] + spacing.check_all(sheet)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rules", description="LU.b and wide-line spacing of a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, default the top cell")
    arguments = parser.parse_args(argv)
    try:
        sheet = read(arguments.gds, arguments.cell)
        found = results(sheet)
    except RulesError as error:
        print(f"rules: {error}")
        return NOT_RUN
    # Summary lines
    for result in found:
        print(result.line())
    # Violations
    for result in found:
        for violation in result.violations:
            print(f"violation {result.name}: {violation.where}")
    errors = sum(1 for result in found if result.error)
    violations = sum(len(result.violations) for result in found)
    print(f"rules: {sheet.cell.name}, {violations} violations, {errors} rules not run")
    if errors:
        return NOT_RUN
    return VIOLATION if violations else PASS


if __name__ == "__main__":
    sys.exit(main())
