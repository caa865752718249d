# ============================================================================
# __init__.py: combinational hazard proofs of control elements
# ============================================================================

from .derive import derive
from .prove import KINDS, RLIMIT, Study, Undecided, study
from .spec import Element, SpecError, load, show
