import json
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class TechError(Exception):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise TechError(f"kit '{kit}' is not one vireo draws for; use {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError(f"kit {kit}: PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise TechError(f"kit {kit}: no such folder under $PDK_ROOT")
    return path


def kit_drc_values(kit=KIT):
    """Rule values of the kit's own KLayout DRC deck, in um."""
    pycell = kit_root(kit) / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    deck = kit_root(kit) / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    for path in (pycell, deck):
        if path.is_file():
            return json.loads(path.read_text())["drc_rules"]
    raise TechError(f"kit {kit}: no DRC rule values in the kit")


def pdkmaster_tech():
    from c4m.pdk import ihpsg13g2

    return ihpsg13g2


@dataclass(frozen=True)
class Rules:
    grid: float

    # wells and implants
    nwell_width: float
    nwell_pactiv_enclosure: float
    nwell_nactiv_space: float
    nwell_tie_enclosure: float
    psd_width: float
    psd_space: float
    psd_pactiv_enclosure: float
    psd_tie_enclosure: float
    psd_nactiv_space: float
    psd_nwell_tie_space: float
    psd_pgate_enclosure: float
    psd_ngate_space: float

    # diffusion and poly
    activ_width: float
    activ_space: float
    poly_width: float
    poly_space: float
    poly_endcap: float
    poly_activ_space: float
    sd_extension: float

    # contacts
    cont_size: float
    cont_space: float
    cont_activ_enclosure: float
    cont_poly_enclosure: float
    cont_gate_space: float
    polycont_activ_space: float
    m1_cont_enclosure: tuple

    # metals and vias
    m1_width: float
    m1_space: float
    m1_wide_space: float
    m1_wide_width: float
    m1_area: float
    via1_size: float
    via1_space: float
    m1_via1_enclosure: tuple
    m2_via1_enclosure: tuple
    m2_width: float
    m2_space: float
    m2_area: float
    via2_size: float
    via2_space: float
    m2_via2_enclosure: tuple
    m3_via2_enclosure: tuple
    m3_width: float
    m3_space: float


@lru_cache(maxsize=None)
def rules(kit=KIT):
    kit_root(kit)
    prims = pdkmaster_tech().tech.primitives
    kit_values = kit_drc_values(kit)

    def spacing(name):
        return prims[name].min_space

    def enclosure(value):
        return (value.first, value.second)

    m1_wide = prims["Metal1"].space_table[0]
    return Rules(
        grid=pdkmaster_tech().tech.grid,

        nwell_width=prims["NWell"].min_width,
        nwell_pactiv_enclosure=prims["Activ"].min_well_enclosure[0].max(),
        nwell_nactiv_space=prims["Activ"].min_substrate_enclosure.max(),
        # PDKMaster gives 0.03 for a tie in its own well; the deck's NW.e asks more
        nwell_tie_enclosure=kit_values["NW_e"],
        psd_width=prims["pSD"].min_width,
        psd_space=prims["pSD"].min_space,
        psd_pactiv_enclosure=prims["Activ"].min_implant_enclosure[0].max(),
        psd_tie_enclosure=prims["Activ"].min_implant_enclosure_same_type[0].max(),
        psd_nactiv_space=kit_values["pSD_d"],
        psd_nwell_tie_space=kit_values["pSD_d1"],
        psd_pgate_enclosure=prims["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].max(),
        psd_ngate_space=spacing("Spacing(gate:mosfet:sg13g2_lv_nmos,pSD,0.3)"),

        activ_width=prims["Activ"].min_width,
        activ_space=prims["Activ"].min_space,
        poly_width=prims["GatPoly"].min_width,
        poly_space=prims["GatPoly"].min_space,
        poly_endcap=prims["lvmosgate"].min_polyactive_extension,
        poly_activ_space=spacing("Spacing(Activ,GatPoly,0.07)"),
        sd_extension=prims["lvmosgate"].min_sd_width,

        cont_size=prims["Cont"].width,
        cont_space=prims["Cont"].min_space,
        cont_activ_enclosure=prims["Cont"].min_bottom_enclosure[0].max(),
        cont_poly_enclosure=prims["Cont"].min_bottom_enclosure[1].max(),
        cont_gate_space=prims["lvmosgate"].min_contactgate_space,
        polycont_activ_space=spacing("Spacing(Cont,Activ,0.14)"),
        m1_cont_enclosure=enclosure(prims["Cont"].min_top_enclosure[0]),

        m1_width=prims["Metal1"].min_width,
        m1_space=prims["Metal1"].min_space,
        m1_wide_space=m1_wide[1],
        m1_wide_width=m1_wide[0][0],
        m1_area=prims["Metal1"].min_area,
        via1_size=prims["Via1"].width,
        via1_space=prims["Via1"].min_space,
        m1_via1_enclosure=enclosure(prims["Via1"].min_bottom_enclosure[0]),
        m2_via1_enclosure=enclosure(prims["Via1"].min_top_enclosure[0]),
        m2_width=prims["Metal2"].min_width,
        m2_space=prims["Metal2"].min_space,
        m2_area=prims["Metal2"].min_area,
        via2_size=prims["Via2"].width,
        via2_space=prims["Via2"].min_space,
        m2_via2_enclosure=enclosure(prims["Via2"].min_bottom_enclosure[0]),
        m3_via2_enclosure=enclosure(prims["Via2"].min_top_enclosure[0]),
        m3_width=prims["Metal3"].min_width,
        m3_space=prims["Metal3"].min_space,
    )


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """GDS layer and datatype of every layer we draw, by the kit's layer name."""
    kit_root(kit)
    pdk = pdkmaster_tech()
    found = {}
    for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell",
                 "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                 "Metal1.pin", "Metal2.pin", "Metal3.pin"):
        found[name] = pdk.gds_layers[name]
    for metal in ("Metal1", "Metal2", "Metal3"):
        found[f"{metal}.text"] = pdk.textgds_layers[f"{metal}.pin"]
    # the kit's own cells carry their outline on prBoundary boundary (189/4)
    found["prBoundary"] = (pdk.gds_layers["prBoundary"][0], 4)
    return found
