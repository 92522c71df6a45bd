"""rect_core device cells"""
import os
import pya

DEVICES = {
    "diode": ("pmos", {"w": "40u", "l": "0.15u", "ng": "8"}),
    "switch_a": ("pmosHV", {"w": "400u", "l": "0.45u", "ng": "40"}),
    "switch_b": ("nmosHV", {"w": "20u", "l": "0.45u", "ng": "4"}),
    "switch_c": ("pmosHV", {"w": "40u", "l": "0.45u", "ng": "8"}),
    "couple": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "store": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "input": ("cmim", {"w": "3u", "l": "3u"}),
}

folder = os.environ.get("DEVICE_DIR", "build/layout/devices")
os.makedirs(folder, exist_ok=True)

# write one file per device
for name, (pcell, parameters) in DEVICES.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(folder, f"{name}.gds"))
    box = top.dbbox()
    print(f"devices: {name} {pcell} {box.width():.3f} x {box.height():.3f} um")
