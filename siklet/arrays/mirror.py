from ..spec import SpecError
from . import pair


def compile(ly, array, recipe):
    """A current mirror: groups of unequal unit counts on one gate net, tiled as a pair is."""
    gates = {tn["g"] for g, tn in array.nets.items() if g != pair.DUMMY}
    if len(gates) != 1:
        raise SpecError(recipe.path, f"{array.name}.nets", f"groups of unequal size with gates on "
                        f"{', '.join(sorted(gates))}", "one gate net for every group of a mirror")
    return pair.compile(ly, array, recipe, kind="mirror")
