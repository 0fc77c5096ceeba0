"""Scaling for the import check"""

import numpy as np


def scaled(points, gain):
    return np.asarray(points) * gain
