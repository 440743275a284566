# =============================================================================
# __init__.py  transistor, pair, mirror, ring and MIM generators
# =============================================================================
from betony.primitives.cmim import cmim_array, cmim_subckt
from betony.primitives.common import Primitive, ParameterError
from betony.primitives.mirror import mirror, mirror_subckt
from betony.primitives.mos import mos, mos_subckt
from betony.primitives.pair import pair, pair_subckt
from betony.primitives.rings import ptap_bar, ptap_ring, nwell_ring

__all__ = [
    "Primitive", "ParameterError",
    "mos", "mos_subckt", "pair", "pair_subckt", "mirror", "mirror_subckt",
    "ptap_ring", "ptap_bar", "nwell_ring", "cmim_array", "cmim_subckt",
]
