# ----------------------------------------------------------------------------
# characterise    ngspice characterisation of the row cells
# ----------------------------------------------------------------------------

import sys


class CharacteriseError(RuntimeError):
    pass


def command(main, prog):
    """The exit status of main, with a CharacteriseError as one line on stderr."""
    try:
        return main()
    except CharacteriseError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
