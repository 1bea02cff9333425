//! Names, layers and rules of the IHP SG13G2 kit that the generator relies on.

use std::env;
use std::path::PathBuf;

use crate::Error;

pub const NAME: &str = "ihp-sg13g2";

pub fn check_name(name: &str) -> Result<(), Error> {
    if name == NAME {
        Ok(())
    } else {
        Err(Error::Input(format!(
            "unknown kit '{name}': sarprobe supports {NAME} only"
        )))
    }
}

/// The kit's root under PDK_ROOT, which must exist.
pub fn root() -> Result<PathBuf, Error> {
    let pdk_root =
        env::var("PDK_ROOT").map_err(|_| Error::Tool("PDK_ROOT is not set".to_string()))?;
    let path = PathBuf::from(pdk_root).join(NAME);
    if !path.is_dir() {
        return Err(Error::Tool(format!(
            "kit folder {} is missing",
            path.display()
        )));
    }
    Ok(path)
}

pub fn klayout_path() -> Result<PathBuf, Error> {
    Ok(root()?.join("libs.tech/klayout"))
}

pub fn ngspice_folder() -> Result<PathBuf, Error> {
    Ok(root()?.join("libs.tech/ngspice"))
}

/// The PCell library that KLayout registers for the kit.
pub const PCELL_LIBRARY: &str = "SG13_dev";
pub const TECHNOLOGY: &str = "sg13g2";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer {
        name,
        number,
        datatype,
    }
}

// Drawing layers
pub const ACTIV: Layer = layer("Activ", 1, 0);
pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
pub const CONT: Layer = layer("Cont", 6, 0);
pub const PSD: Layer = layer("pSD", 14, 0);
pub const NWELL: Layer = layer("NWell", 31, 0);
pub const METAL1: Layer = layer("Metal1", 8, 0);
pub const VIA1: Layer = layer("Via1", 19, 0);
pub const METAL2: Layer = layer("Metal2", 10, 0);
pub const VIA2: Layer = layer("Via2", 29, 0);
pub const METAL3: Layer = layer("Metal3", 30, 0);
pub const VIA3: Layer = layer("Via3", 49, 0);
pub const METAL4: Layer = layer("Metal4", 50, 0);
pub const VIA4: Layer = layer("Via4", 66, 0);
pub const METAL5: Layer = layer("Metal5", 67, 0);
pub const TOPVIA1: Layer = layer("TopVia1", 125, 0);
pub const TOPMETAL1: Layer = layer("TopMetal1", 126, 0);
pub const MIM: Layer = layer("MIM", 36, 0);

/// Routing metals from the bottom, each with the via that lands on it from below.
pub const METALS: [Layer; 6] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1];
pub const VIAS: [Layer; 5] = [VIA1, VIA2, VIA3, VIA4, TOPVIA1];

/// Pin shapes and port labels go on the metal's pin datatype, which Magic reads as a port.
pub const PIN_DATATYPE: i16 = 2;

pub fn pin_layer(metal: Layer) -> Layer {
    Layer {
        datatype: PIN_DATATYPE,
        ..metal
    }
}

pub fn metal_index(metal: Layer) -> Option<usize> {
    METALS.iter().position(|m| *m == metal)
}

// Device limits in nm
pub const MOS_MIN_WIDTH: i64 = 150;
pub const MOS_MIN_LENGTH: i64 = 130;
pub const MIM_MIN_SIDE: i64 = 1140;
pub const TAP_MIN_SIDE: i64 = 780;
pub const RPPD_MIN_WIDTH: i64 = 500;
pub const RPPD_MIN_LENGTH: i64 = 500;

/// Rules used by the generator, in nm.
pub mod rule {
    pub const CONT_SIZE: i64 = 160;
    pub const POLY_ENCLOSE_CONT: i64 = 70;
    pub const VIA_SIZE: i64 = 190;
    pub const METAL_PAD: i64 = 400;
    pub const TOPVIA1_SIZE: i64 = 420;
    pub const METAL5_ENCLOSE_TOPVIA1: i64 = 100;
    pub const TOPMETAL1_WIDTH: i64 = 1640;
    pub const METAL5_ENCLOSE_MIM: i64 = 600;
    pub const NWELL_ENCLOSE_PACTIV: i64 = 310;
    pub const PSD_SPACE: i64 = 310;
    /// pSD margin that the ptap1 PCell draws around its active
    pub const TAP_PSD_MARGIN: i64 = 30;
}

/// The kit's devices that a cell may hold.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    LvNmos,
    LvPmos,
    CapCmim,
    Rppd,
    Ptap1,
    Ntap1,
}

impl Model {
    pub const ALL: [Model; 6] = [
        Model::LvNmos,
        Model::LvPmos,
        Model::CapCmim,
        Model::Rppd,
        Model::Ptap1,
        Model::Ntap1,
    ];

    pub fn from_name(name: &str) -> Result<Model, Error> {
        Model::ALL
            .into_iter()
            .find(|model| model.spice_name() == name)
            .ok_or_else(|| Error::Input(format!("unknown device '{name}' in kit {NAME}")))
    }

    pub fn spice_name(self) -> &'static str {
        match self {
            Model::LvNmos => "sg13_lv_nmos",
            Model::LvPmos => "sg13_lv_pmos",
            Model::CapCmim => "cap_cmim",
            Model::Rppd => "rppd",
            Model::Ptap1 => "ptap1",
            Model::Ntap1 => "ntap1",
        }
    }

    pub fn pcell_name(self) -> &'static str {
        match self {
            Model::LvNmos => "nmos",
            Model::LvPmos => "pmos",
            Model::CapCmim => "cmim",
            Model::Rppd => "rppd",
            Model::Ptap1 => "ptap1",
            Model::Ntap1 => "ntap1",
        }
    }
}
