// ============================================================================
// template.rs  Row template of every lutile row cell, in nm
// ============================================================================

use crate::source::Model;

// ----------------------------------------------------------------------------
// Row and site
// ----------------------------------------------------------------------------

pub const SITE_NAME: &str = "lu_site";
pub const SITE_W: i64 = 460;
pub const ROW_H: i64 = 2380;

// ----------------------------------------------------------------------------
// Rails
// ----------------------------------------------------------------------------

pub const RAIL_HALF: i64 = 240; // met1 rail, 0.48 um centred on the edge
pub const LI_RAIL_HALF: i64 = 85; // li1 rail under it
pub const RAIL_MCON_X0: i64 = 230; // mcon centres at 0.23 + 0.46 i

// ----------------------------------------------------------------------------
// Wells, implants and diffusion
// ----------------------------------------------------------------------------

pub const NWELL_Y0: i64 = 1255;
pub const WELL_OVER: i64 = 190; // nwell and implants past the cell edge
pub const NSDM_Y1: i64 = 965; // nsdm ends, logic cells
pub const PSDM_Y0: i64 = 1310; // psdm starts, logic cells
pub const TAP_PSDM: (i64, i64) = (190, 930); // tap cell: psdm around the ptap
pub const TAP_NSDM: (i64, i64) = (1345, 2190); // tap cell: nsdm around the ntap
pub const NDIFF_Y0: i64 = 265; // nfet diffusion starts here and grows up
pub const PDIFF_Y1: i64 = 2050; // pfet diffusion ends here and grows down
pub const NFET_MAX_W: i64 = 575;
pub const PFET_MAX_W: i64 = 615;

// ----------------------------------------------------------------------------
// Poly contacts between the diffusions
// ----------------------------------------------------------------------------

pub const PC_Y: i64 = 1115; // licon centre
pub const NPC_Y0: i64 = 930;
pub const NPC_Y1: i64 = 1300;
pub const NPC_PAST_CUT: i64 = 100; // npc around a poly contact off the band

// ----------------------------------------------------------------------------
// Pin access grid
// ----------------------------------------------------------------------------

pub const ACCESS_X0: i64 = 230;
pub const ACCESS_Y0: i64 = 170;
pub const ACCESS_PITCH_X: i64 = 460;
pub const ACCESS_PITCH_Y: i64 = 340;
pub const FREE_TRACKS: [i64; 5] = [510, 850, 1190, 1530, 1870];

// ----------------------------------------------------------------------------
// Drawn sizes
// ----------------------------------------------------------------------------

pub const CUT: i64 = 170; // licon1 and mcon
pub const ENDCAP: i64 = 130; // poly past diffusion
pub const DIFF_PAST_CUT: i64 = 40; // diffusion past an end contact
pub const LI_W: i64 = 170;
pub const LI_PAST_CUT: i64 = 80;
pub const M1_W: i64 = 140;
pub const M1_PAST_CUT: i64 = 60; // and 30 on the other axis
pub const POLY_W: i64 = 150;
pub const VIA_CUT: i64 = 150; // via1
pub const VIA_PAST: (i64, i64) = (85, 55); // met1 and met2 past via1, along and across its pad
pub const M2_W: i64 = 140;
pub const VIA2_CUT: i64 = 200; // via2
pub const VIA2_M2_PAST: (i64, i64) = (85, 40); // met2 past via2, along and across its pad
pub const VIA2_M3_PAST: i64 = 65; // met3 past via2 on every side
pub const M3_W: i64 = 300;
pub const PC_POLY_PAST: i64 = 50; // and 80 on the long axis

pub fn max_width_um(model: Model) -> f64 {
    match model {
        Model::Nfet => NFET_MAX_W as f64 / 1000.0,
        Model::Pfet => PFET_MAX_W as f64 / 1000.0,
    }
}

pub fn access_points(width: i64) -> Vec<(i64, i64)> {
    let mut points = Vec::new();
    let mut x = ACCESS_X0;
    while x < width {
        for y in FREE_TRACKS {
            points.push((x, y));
        }
        x += ACCESS_PITCH_X;
    }
    points
}
