"""Sweep plot for the import check"""

import json

import matplotlib.pyplot as plt
import yaml

from scale import scaled


def plot(path):
    settings = yaml.safe_load(path.with_suffix(".yaml").read_text())
    points = json.loads(path.read_text())
    plt.plot(scaled(points, settings["gain"]))
    plt.savefig(path.with_suffix(".png"))
