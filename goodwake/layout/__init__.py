"""Layout of lna_core and its blocks"""

from .bias import build_bias
from .buffer import build_buffer
from .common import PIN_DATATYPE
from .core import build_core
from .gain import build_gain
from .input import build_input
from .wellbias import build_wellbias

BUILDERS = {"lna_input": build_input, "lna_gain": build_gain, "lna_buffer": build_buffer,
            "lna_bias": build_bias, "lna_wellbias": build_wellbias}

__all__ = ["BUILDERS", "PIN_DATATYPE", "build_bias", "build_buffer", "build_core", "build_gain", "build_input",
           "build_wellbias"]
