# ----------------------------------------------------------------------------
# characterise    ngspice characterisation of the row cells
# ----------------------------------------------------------------------------


class CharacteriseError(RuntimeError):
    pass
