//! SG13G2 design rules used by the generators, named after the kit's rules.
//!
//! Values are read from `sg13g2_tech_default.json` (main deck) and `sg13g2_maximal.drc`
//! (extra rules, hard-coded there); the unit test `rules_agree_with_kit` reads both files.
#![allow(non_upper_case_globals)]

use super::Nm;

/// Whether a rule is a length (nm) or an area (nm²).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Len,
    Area,
}

macro_rules! rules {
    ( $( $(#[$doc:meta])* $name:ident : $kind:ident = $val:expr ; )* ) => {
        $( $(#[$doc])* pub const $name: Nm = $val; )*
        /// Every rule constant: (kit key, kind, value in nm or nm²).
        pub const RULES: &[(&str, Kind, Nm)] = &[ $( (stringify!($name), Kind::$kind, $val) ),* ];
    };
}

rules! {
    /// Activ width
    Act_a: Len = 150;
    /// Activ space
    Act_b: Len = 210;
    /// Activ area (nm²)
    Act_d: Area = 122_000;
    /// Activ enclosed area (nm²)
    Act_e: Area = 150_000;
    /// Cont size (exact)
    Cnt_a: Len = 160;
    /// Cont space
    Cnt_b: Len = 180;
    /// Cont space in arrays larger than 4x4
    Cnt_b1: Len = 200;
    /// Activ enclosure of Cont
    Cnt_c: Len = 70;
    /// GatPoly enclosure of Cont
    Cnt_d: Len = 70;
    /// pSD space to Cont on N+Activ
    Cnt_g1: Len = 90;
    /// pSD overlap of Cont on P+Activ
    Cnt_g2: Len = 90;
    /// Metal1 width
    M1_a: Len = 160;
    /// Metal1 space
    M1_b: Len = 180;
    /// Metal1 enclosure of Cont
    M1_c: Len = 0;
    /// Metal1 endcap enclosure of Cont (maximal deck)
    M1_c1: Len = 50;
    /// Metal1 area (nm²)
    M1_d: Area = 90_000;
    /// Metal1 space, wide lines (> M1_e_w) with parallel run > 1 µm
    M1_e: Len = 220;
    /// Twice the width above which M1_e applies (the deck halves it)
    M1_e_w: Len = 300;
    /// Metal1 space, lines wider than M1_f_w/2 with parallel run > 10 µm
    M1_f: Len = 600;
    /// Twice the width above which M1_f applies (the deck halves it)
    M1_f_w: Len = 10_000;
    /// Via1 size (exact)
    V1_a: Len = 190;
    /// Via1 space
    V1_b: Len = 220;
    /// Via1 space in arrays larger than 3x3
    V1_b1: Len = 290;
    /// Metal1 enclosure of Via1
    V1_c: Len = 10;
    /// Metal1 endcap enclosure of Via1
    V1_c1: Len = 50;
    /// Metal2..5 endcap enclosure of the via below (M2.c1)
    Vn_c1: Len = 50;
    /// Via2..4 size (exact)
    Vn_a: Len = 190;
    /// Via2..4 space
    Vn_b: Len = 220;
    /// Via2..4 space in arrays larger than 3x3
    Vn_b1: Len = 290;
    /// Metal enclosure of Via2..4
    Vn_c: Len = 5;
    /// Metal2..5 width
    Mn_a: Len = 200;
    /// Metal2..5 space
    Mn_b: Len = 210;
    /// Metal2..5 enclosure of Via
    Mn_c: Len = 5;
    /// Metal2..5 area (nm²)
    Mn_d: Area = 144_000;
    /// Metal2..5 space, wide lines (> Mn_e_w)
    Mn_e: Len = 240;
    /// Twice the width above which Mn_e applies (the deck halves it)
    Mn_e_w: Len = 390;
    /// Metal2..5 space, lines wider than Mn_f_w/2
    Mn_f: Len = 600;
    /// Twice the width above which Mn_f applies
    Mn_f_w: Len = 10_000;
    /// NWell width
    NW_a: Len = 620;
    /// NWell space
    NW_b: Len = 620;
    /// NWell enclosure of P+Activ (outside ThickGateOx)
    NW_c: Len = 310;
    /// NWell space to external N+Activ (outside ThickGateOx)
    NW_d: Len = 310;
    /// NWell enclosure of NWell tie in N+Activ
    NW_e: Len = 240;
    /// NWell space to substrate tie in P+Activ
    NW_f: Len = 240;
    /// pSD width
    pSD_a: Len = 310;
    /// pSD space
    pSD_b: Len = 310;
    /// pSD enclosure of P+Activ in NWell
    pSD_c: Len = 180;
    /// pSD enclosure of P+Activ in PWell
    pSD_c1: Len = 30;
    /// pSD space to unrelated N+Activ in PWell
    pSD_d: Len = 180;
    /// pSD space to N+Activ in NWell
    pSD_d1: Len = 30;
    /// pSD area (nm²)
    pSD_k: Area = 250_000;
    /// pSD enclosed area (nm²)
    pSD_l: Area = 250_000;
    /// GatPoly width for the channel length of a 3.3 V NFET
    Gat_a3: Len = 450;
    /// GatPoly width for the channel length of a 3.3 V PFET
    Gat_a4: Len = 400;
    /// GatPoly space
    Gat_b: Len = 180;
    /// GatPoly extension over Activ (end cap)
    Gat_c: Len = 180;
    /// GatPoly space to Activ
    Gat_d: Len = 70;
    /// Activ extension over GatPoly (source/drain)
    Act_c: Len = 230;
    /// Cont on GatPoly space to Activ
    Cnt_e: Len = 140;
    /// Cont on Activ space to GatPoly
    Cnt_f: Len = 110;
    /// ThickGateOx extension over Activ
    TGO_a: Len = 270;
    /// ThickGateOx space to Activ
    TGO_b: Len = 270;
    /// ThickGateOx extension over gate
    TGO_c: Len = 340;
    /// pSD enclosure of a PFET gate inside ThickGateOx
    pSD_i1: Len = 400;
    /// pSD space to an NFET gate inside ThickGateOx
    pSD_j1: Len = 400;
    /// NWell enclosure of P+Activ inside ThickGateOx
    NW_c1: Len = 620;
    /// rppd: GatPoly width
    Rppd_a: Len = 500;
    /// rppd: pSD enclosure of GatPoly
    Rppd_b: Len = 180;
    /// rppd: SalBlock space to Cont (min and max)
    Rppd_c: Len = 200;
    /// rppd: EXTBlock enclosure of GatPoly
    Rppd_d: Len = 180;
    /// rppd: SalBlock length
    Rppd_e: Len = 500;
    /// SalBlock width
    Sal_a: Len = 420;
    /// SalBlock space
    Sal_b: Len = 420;
    /// SalBlock extension over Activ or GatPoly
    Sal_c: Len = 200;
    /// SalBlock space to unrelated Activ or GatPoly
    Sal_d: Len = 200;
    /// SalBlock space to Cont
    Sal_e: Len = 200;
    /// EXTBlock width
    EXTB_a: Len = 310;
    /// EXTBlock space
    EXTB_b: Len = 310;
    /// EXTBlock space to pSD
    EXTB_c: Len = 310;
    /// npn13G2 (maximal deck): pSD enclosure of the substrate-tie ring Activ
    npnG2_c: Len = 200;
    /// npn13G2: unrelated Cont to TRANS
    npnG2_e: Len = 270;
    /// npn13G2: emitter length (exact)
    npn13G2_a: Len = 900;
    /// Max. distance from P+Activ in NWell to an NWell tie
    LU_a: Len = 20_000;
    /// Max. distance from N+Activ in PWell to a substrate tie
    LU_b: Len = 20_000;
    /// PWell width between NWell regions of different nets
    NW_b1: Len = 1_800;
    /// PWell width between nBuLay (the deck grows it under NWell wider than 3 µm, 1 µm inside
    /// the well's edge) and NWell of a different net
    NBL_d: Len = 2_200;
    /// TopVia1 size (exact)
    TV1_a: Len = 420;
    /// TopVia1 space
    TV1_b: Len = 420;
    /// Metal5 enclosure of TopVia1
    TV1_c: Len = 100;
    /// TopMetal1 enclosure of TopVia1
    TV1_d: Len = 420;
    /// TopMetal1 width
    TM1_a: Len = 1_640;
    /// TopMetal1 space
    TM1_b: Len = 1_640;
    /// TopVia2 size (exact)
    TV2_a: Len = 900;
    /// TopVia2 space
    TV2_b: Len = 1_060;
    /// TopMetal1 enclosure of TopVia2
    TV2_c: Len = 500;
    /// TopMetal2 enclosure of TopVia2
    TV2_d: Len = 500;
    /// TopMetal2 width
    TM2_a: Len = 2_000;
    /// TopMetal2 space
    TM2_b: Len = 2_000;
}

/// Electromigration limits (process spec Rev. 1.2 §2.15, p. 16; 11 years at 105 °C), in µA and
/// µA per µm of width. Not DRC rules: the generators size metal with them.
pub mod em {
    /// Metal1 lines 0.16 to 0.36 µm wide (IMAXM1).
    pub const IMAX_M1_NARROW_UA: f64 = 360.0;
    /// Metal2 per µm of width above 0.3 µm (JMAXM2).
    pub const JMAX_M2_UA_PER_UM: f64 = 2000.0;
    /// Per contact (JMAXCNT) and per Via1 (JMAXVIA1).
    pub const IMAX_CONT_UA: f64 = 300.0;
    pub const IMAX_VIA1_UA: f64 = 400.0;
}

/// Metal1 space a line of width `w` needs from its neighbours (M1.b, M1.e, M1.f; the
/// parallel-run conditions are taken as met, which is safe).
pub fn m1_space(w: Nm) -> Nm {
    if w > M1_f_w / 2 {
        M1_f
    } else if w > M1_e_w / 2 {
        M1_e
    } else {
        M1_b
    }
}

/// Metal2..5 space a line of width `w` needs (Mn.b, Mn.e, Mn.f).
pub fn mn_space(w: Nm) -> Nm {
    if w > Mn_f_w / 2 {
        Mn_f
    } else if w > Mn_e_w / 2 {
        Mn_e
    } else {
        Mn_b
    }
}

/// Project constant, not a kit rule: how far the Recog.diode marker reaches past a diode
/// finger's Activ. The kit measures A and P on the Activ under the marker, so the margin only has
/// to stay clear of neighbouring tap Activ (it is checked against the finger-to-tap gap).
pub const DIODE_MARKER_MARGIN: Nm = 50;

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn drc_dir() -> PathBuf {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
    }

    fn to_db(kind: Kind, um: f64) -> Nm {
        match kind {
            Kind::Len => (um * 1e3).round() as Nm,
            Kind::Area => (um * 1e6).round() as Nm,
        }
    }

    /// `output("NW.c", "... = 0.31")` lines of the maximal deck: (rule key, value).
    fn maximal_values() -> Vec<(String, f64)> {
        let text =
            std::fs::read_to_string(drc_dir().join("sg13g2_maximal.drc")).expect("maximal deck");
        let mut out = vec![];
        for line in text.lines() {
            let Some(i) = line.find(".output(\"") else {
                continue;
            };
            let rest = &line[i + 9..];
            let Some(j) = rest.find('"') else { continue };
            let name = rest[..j].replace('.', "_");
            let desc = rest[j + 1..].trim_end_matches([')', '"', ' ']);
            if let Some(v) = desc
                .rsplit("= ")
                .next()
                .and_then(|v| v.trim().trim_end_matches('"').parse::<f64>().ok())
            {
                out.push((name, v));
            }
        }
        out
    }

    #[test]
    fn rules_agree_with_kit() {
        let text = std::fs::read_to_string(drc_dir().join("sg13g2_tech_default.json"))
            .expect("kit rule file");
        let json: serde_json::Value = serde_json::from_str(&text).unwrap();
        let kit = &json["drc_rules"];
        let maximal = maximal_values();
        let mut checked_max = 0;
        for (name, kind, value) in RULES {
            let in_max = maximal.iter().any(|(m, _)| m == name);
            match kit[*name].as_f64() {
                Some(v) => assert_eq!(
                    to_db(*kind, v),
                    *value,
                    "{name}: kit {v} µm, olguard {value}"
                ),
                None => assert!(in_max, "{name} is in neither of the kit's rule files"),
            }
            for (mname, mv) in maximal.iter().filter(|(m, _)| m == name) {
                assert_eq!(
                    to_db(*kind, *mv),
                    *value,
                    "{mname} in sg13g2_maximal.drc is {mv}"
                );
                checked_max += 1;
            }
        }
        assert_eq!(
            to_db(Kind::Len, kit["grid"].as_f64().unwrap()),
            crate::tech::GRID
        );
        // The maximal deck hard-codes these; make sure the parser found them.
        assert!(
            checked_max >= 10,
            "only {checked_max} maximal-deck values checked"
        );
    }

    #[test]
    fn a_wrong_constant_would_be_caught() {
        // The comparison itself: a value one grid step off does not round to the kit's value.
        assert_ne!(to_db(Kind::Len, 0.31), NW_c + crate::tech::GRID);
        assert_eq!(to_db(Kind::Area, 0.122), Act_d);
    }
}
