# =============================================================================
# __init__.py  transistor, pair and guard ring generators
# =============================================================================
from betony.primitives.common import Primitive, ParameterError
from betony.primitives.mos import mos, mos_subckt
from betony.primitives.pair import pair, pair_subckt
from betony.primitives.rings import ptap_ring, nwell_ring

__all__ = [
    "Primitive", "ParameterError",
    "mos", "mos_subckt", "pair", "pair_subckt", "ptap_ring", "nwell_ring",
]
