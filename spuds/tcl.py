from pathlib import Path

from . import files
from . import sizes as sizing


def lines(sizes):
    out = []
    for model in sizing.MODELS:
        out.append(f"set finger({model}) {sizes['finger'][model]:g}")
    for name in sizing.DEVICES:
        entry = sizes["device"][name]
        out.append(f"set device({name}) {{model {entry['model']} fingers {entry['fingers']} l {entry['l']:g} "
                   f"w {sizes['finger'][entry['model']]:g}}}")
    switch = sizes["switch"]
    words = []
    for side in sizing.SWITCH_MODELS:
        words += [f"{side}_model {switch[f'{side}_model']}", f"{side}_w {switch[f'{side}_w']:g}", f"{side}_l {switch[f'{side}_l']:g}"]
    out.append("set switch {" + " ".join(words) + "}")
    for name in sizing.RESISTOR_NAMES:
        entry = sizes["resistor"][name]
        out.append(f"set resistor({name}) {{model {entry['model']} w {entry['w']:g} l {entry['l']:g} segments {entry['segments']}}}")
    for name in sizing.CAPACITOR_NAMES:
        entry = sizes["capacitor"][name]
        out.append(f"set capacitor({name}) {{model {entry['model']} w {entry['w']:g} l {entry['l']:g} units {entry['units']}}}")
    return out


def write(sizes_path, out_path, command="spuds tcl ota1"):
    files.check_apart([(out_path, "--out", "file")], [(sizes_path, "--sizes")])
    sizes = sizing.load(sizes_path)
    text = "\n".join([f"# Written by {command} from {Path(sizes_path).as_posix()}", *lines(sizes)]) + "\n"
    files.write_all([(out_path, text, "--out")], inputs=[sizes_path])
    return text
