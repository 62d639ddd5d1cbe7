# Cell canvas of the hv33 row
import warnings

from pdkmaster.technology import property_ as _prp
from pdkmaster.design import library as _lbry
from c4m.flexcell import factory as _fab
from c4m.pdk.ihpsg13g2 import pdkmaster as _kit

# map PDKMaster's HV devices to the kit's SPICE names
MODELS = {"sg13g2_hv_nmos": "sg13_hv_nmos", "sg13g2_hv_pmos": "sg13_hv_pmos"}

tech = _kit.tech
cktfab = _kit.cktfab
layoutfab = _kit.layoutfab
gds_layers = _kit.gds_layers
textgds_layers = _kit.textgds_layers


def _device(name):
    for pdkmaster_name, spice_name in MODELS.items():
        if spice_name == name:
            return tech.primitives[pdkmaster_name]
    raise ValueError(f"{name} is not an HV device of the kit")


def make_canvas(rules):
    # refuse a pSD edge apart from the NWell edge, since flexcell draws pSD from it
    if rules["wells.psd_edge"] != rules["wells.nwell_edge"]:
        raise ValueError("the generator draws pSD from the NWell edge, so wells.psd_edge must equal wells.nwell_edge")

    activ = tech.primitives["Activ"]
    oxide = activ.oxide[0]

    # Passing the gate oxide as inside is deprecated in flexcell, but it is the
    # only way to give ThickGateOx the rule file's enclosure of the outline.
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", "gate oxide should not be added", DeprecationWarning)
        return _fab.StdCellCanvas(
            tech=tech,
            nmos=_device(rules["devices.nmos"]), nmos_min_w=rules["devices.nmos_w"],
            pmos=_device(rules["devices.pmos"]), pmos_min_w=rules["devices.pmos_w"],
            l=rules["devices.l"],
            cell_height=rules["row.height"],
            cell_horplacement_grid=rules["row.site_width"],
            m1_vssrail_width=rules["rails.width"], m1_vddrail_width=rules["rails.width"],
            well_edge_height=rules["wells.nwell_edge"],
            inside=oxide, inside_enclosure=_prp.Enclosure(rules["wells.tgo_enclosure"]),
        )


def make_factory(rules, name="gridtmrgen"):
    canvas = make_canvas(rules)
    library = _lbry.RoutingGaugeLibrary(name=name, tech=tech, routinggauge=canvas.routinggauge)
    return _fab.StdCellFactory(lib=library, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
