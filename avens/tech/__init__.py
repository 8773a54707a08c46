from .layers import LAYERS, gds_layer
from .rules import RULES, rule
