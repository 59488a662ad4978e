//! Conductor figures of the SG13G2 back end, from the kit's typical interconnect file
//! `libs.tech/parasitics/itf/sg13g2_typ.itf` (a test reads the file and compares):
//! thickness and sheet resistance of each metal, resistance and area of each cut.
//! The ESD sizing (`tech::pulse`) turns them into the current a line or a cut carries
//! through an HBM pulse.

use super::Metal;

/// One metal: thickness (µm) and sheet resistance (Ω/sq), the ITF's THICKNESS and RPSQ.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Conductor {
    pub itf_name: &'static str,
    pub thickness_um: f64,
    pub rpsq: f64,
}

/// One cut (contact or via): resistance per cut (RPV, Ω), cut area (µm²) and the height of the
/// dielectric it crosses (µm, the ITF dielectric between the two conductors it joins).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cut {
    pub itf_name: &'static str,
    pub rpv: f64,
    pub area_um2: f64,
    pub height_um: f64,
}

pub const METAL1: Conductor = Conductor {
    itf_name: "Metal1",
    thickness_um: 0.420,
    rpsq: 0.110,
};
/// Metal2 to Metal5 share one figure.
pub const METAL2_5: Conductor = Conductor {
    itf_name: "Metal2",
    thickness_um: 0.490,
    rpsq: 0.088,
};

/// Contact on Activ (ITF `ContIntActiv`), through dummyOx + nitride + fox-free stack (0.64 µm).
pub const CONT: Cut = Cut {
    itf_name: "ContIntActiv",
    rpv: 17.0,
    area_um2: 0.0256,
    height_um: 0.64,
};
/// Via1..Via4: 9 Ω a cut of 0.19 x 0.19 µm; Via1 crosses ox1 (0.92 µm), the others 1.03 µm.
pub const VIA1: Cut = Cut {
    itf_name: "Via1",
    rpv: 9.0,
    area_um2: 0.0361,
    height_um: 0.92,
};
pub const VIA2_4: Cut = Cut {
    itf_name: "Via2",
    rpv: 9.0,
    area_um2: 0.0361,
    height_um: 1.03,
};

pub const TOPMETAL1: Conductor = Conductor {
    itf_name: "TopMetal1",
    thickness_um: 2.0,
    rpsq: 0.018,
};
pub const TOPMETAL2: Conductor = Conductor {
    itf_name: "TopMetal2",
    thickness_um: 3.0,
    rpsq: 0.011,
};
/// TopVia1 (Metal5 to TopMetal1): 2.2 Ω a cut of 0.42 x 0.42 µm, through oxTopMetal1 (4.8 µm
/// in the ITF's stack, which the ESD sizing does not use).
pub const TOPVIA1: Cut = Cut {
    itf_name: "TopVia1",
    rpv: 2.2,
    area_um2: 0.1764,
    height_um: 4.8,
};
/// TopVia2 (TopMetal1 to TopMetal2): 1.1 Ω a cut of 0.9 x 0.9 µm.
pub const TOPVIA2: Cut = Cut {
    itf_name: "TopVia2",
    rpv: 1.1,
    area_um2: 0.81,
    height_um: 1.5,
};

pub fn conductor(m: Metal) -> Conductor {
    match m {
        Metal::M1 => METAL1,
        Metal::TM1 => TOPMETAL1,
        Metal::TM2 => TOPMETAL2,
        _ => METAL2_5,
    }
}

/// The cut from `m` to the metal above.
pub fn via_up(m: Metal) -> Cut {
    match m {
        Metal::M1 => VIA1,
        Metal::M5 => TOPVIA1,
        Metal::TM1 => TOPVIA2,
        _ => VIA2_4,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn itf() -> String {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        std::fs::read_to_string(format!(
            "{root}/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
        ))
        .expect("kit ITF file")
    }

    /// Value of `key=` on the ITF line that starts with `kind name`.
    fn field(text: &str, kind: &str, name: &str, key: &str) -> f64 {
        let line = text
            .lines()
            .find(|l| {
                let mut w = l.split_whitespace();
                w.next() == Some(kind) && w.next() == Some(name)
            })
            .unwrap_or_else(|| panic!("{kind} {name} not in the ITF"));
        let i = line.find(&format!("{key}=")).expect(key) + key.len() + 1;
        line[i..]
            .split(|c: char| c.is_whitespace() || c == '}')
            .next()
            .unwrap()
            .parse()
            .unwrap()
    }

    #[test]
    fn figures_agree_with_the_kit_itf() {
        let t = itf();
        for c in [METAL1, METAL2_5] {
            assert_eq!(
                field(&t, "CONDUCTOR", c.itf_name, "THICKNESS"),
                c.thickness_um
            );
            assert_eq!(field(&t, "CONDUCTOR", c.itf_name, "RPSQ"), c.rpsq);
        }
        for m in ["Metal3", "Metal4", "Metal5"] {
            assert_eq!(field(&t, "CONDUCTOR", m, "RPSQ"), METAL2_5.rpsq);
            assert_eq!(
                field(&t, "CONDUCTOR", m, "THICKNESS"),
                METAL2_5.thickness_um
            );
        }
        for c in [TOPMETAL1, TOPMETAL2] {
            assert_eq!(
                field(&t, "CONDUCTOR", c.itf_name, "THICKNESS"),
                c.thickness_um
            );
            assert_eq!(field(&t, "CONDUCTOR", c.itf_name, "RPSQ"), c.rpsq);
        }
        for v in [CONT, VIA1, VIA2_4, TOPVIA1, TOPVIA2] {
            assert_eq!(field(&t, "VIA", v.itf_name, "RPV"), v.rpv);
            assert_eq!(field(&t, "VIA", v.itf_name, "AREA"), v.area_um2);
        }
        assert_eq!(field(&t, "DIELECTRIC", "ox1", "THICKNESS"), VIA1.height_um);
        assert_eq!(
            field(&t, "DIELECTRIC", "ox2", "THICKNESS"),
            VIA2_4.height_um
        );
        assert_eq!(
            field(&t, "DIELECTRIC", "dummyOx", "THICKNESS"),
            CONT.height_um
        );
    }
}
