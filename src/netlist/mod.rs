//! Subcircuits with sized devices, written in two views:
//! CDL for the kit's KLayout LVS (M/R/Q/D primitive lines, which its reader requires) and
//! SPICE for ngspice (X calls into the kit's model subcircuits).

use crate::tech::{fmt_um, Nm};
use std::fmt::Write;

/// The kit's two-terminal junction diodes (`diodes.lib`).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DiodeModel {
    /// N+ Activ in p-substrate: anode = pwell, cathode = N+.
    Dantenna,
    /// P+ Activ in NWell: anode = P+, cathode = NWell.
    Dpantenna,
}

impl DiodeModel {
    pub fn name(self) -> &'static str {
        match self {
            DiodeModel::Dantenna => "dantenna",
            DiodeModel::Dpantenna => "dpantenna",
        }
    }
    /// The kit's forward-characterised ESD card of the same junction (sg13g2_esd.lib):
    /// n+ in p-substrate `diodevss_mod`, p+ in NWell `diodevdd_mod`; area in µm², pj in µm.
    pub fn esd_card(self) -> &'static str {
        match self {
            DiodeModel::Dantenna => "diodevss_mod",
            DiodeModel::Dpantenna => "diodevdd_mod",
        }
    }
}

/// The kit's HV MOS models.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosModel {
    HvNmos,
    HvPmos,
}

impl MosModel {
    pub fn name(self) -> &'static str {
        match self {
            MosModel::HvNmos => "sg13_hv_nmos",
            MosModel::HvPmos => "sg13_hv_pmos",
        }
    }
}

/// One device line. Lengths in nm.
#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    /// `m` identical junctions of drawn Activ `w` x `l`. With `esd`, the SPICE view uses the
    /// kit's forward-characterised ESD card of the same junction type (`DiodeModel::esd_card`)
    /// scaled to the junction's area and perimeter, since the LVS device's card is reverse-only
    /// (its series resistance makes it useless at amperes); the CDL keeps the LVS device.
    Diode {
        name: String,
        anode: String,
        cathode: String,
        model: DiodeModel,
        w: Nm,
        l: Nm,
        m: u32,
        esd: bool,
    },
    /// rppd segment (no bends) of body width `w` and length `l`; third node the bulk.
    Rppd {
        name: String,
        a: String,
        b: String,
        bulk: String,
        w: Nm,
        l: Nm,
    },
    /// `m` npn13G2 devices in parallel, each with `nx` emitters of 0.07 x 0.9 µm.
    Npn {
        name: String,
        c: String,
        b: String,
        e: String,
        sub: String,
        nx: u32,
        m: u32,
    },
    /// MOS of total width `w` (all fingers), gate length `l`, `ng` fingers. With `pairs`, the
    /// SPICE view writes the fingers as parallel instances of two (`ng=2 m=ng/2`, and one of a
    /// single finger when `ng` is odd): the kit's card adds its gate electrode resistance (rgo
    /// 35 Ω plus rshg's share, about 108 Ω for a 2 x 16 µm instance) once per instance, not
    /// divided by `ng`, so one instance of 212 fingers puts ~50 Ω in front of the whole gate,
    /// where the drawn array (every finger pair its own gate contact, as the extraction writes
    /// it) has ~1 Ω. ESD devices set it (their gate charges within the pulse's edge); the CDL
    /// keeps one device of total width, as LVS merges the fingers.
    Mos {
        name: String,
        d: String,
        g: String,
        s: String,
        b: String,
        model: MosModel,
        w: Nm,
        l: Nm,
        ng: u32,
        pairs: bool,
    },
}

impl Device {
    /// A MOS line (total width `w` over `ng` fingers).
    #[allow(clippy::too_many_arguments)]
    pub fn mos(
        name: &str,
        d: &str,
        g: &str,
        s: &str,
        b: &str,
        model: MosModel,
        w: Nm,
        l: Nm,
        ng: u32,
    ) -> Device {
        Device::Mos {
            name: name.into(),
            d: d.into(),
            g: g.into(),
            s: s.into(),
            b: b.into(),
            model,
            w,
            l,
            ng,
            pairs: false,
        }
    }

    /// The device with its fingers written as parallel pairs in the SPICE view (`Device::Mos`
    /// `pairs`); other devices unchanged.
    pub fn in_finger_pairs(mut self) -> Device {
        if let Device::Mos { pairs, .. } = &mut self {
            *pairs = true;
        }
        self
    }

    fn cdl(&self) -> String {
        match self {
            Device::Diode {
                name,
                anode,
                cathode,
                model,
                w,
                l,
                m,
                ..
            } => {
                let (a, p) = diode_area_perimeter(*w, *l);
                format!(
                    "D{name} {anode} {cathode} {} A={a}p P={p}u m={m}",
                    model.name()
                )
            }
            Device::Rppd {
                name,
                a,
                b,
                bulk,
                w,
                l,
            } => format!(
                "R{name} {a} {b} {bulk} rppd w={}u l={}u b=0 m=1",
                fmt_um(*w),
                fmt_um(*l)
            ),
            Device::Npn {
                name,
                c,
                b,
                e,
                sub,
                nx,
                m,
            } => format!("Q{name} {c} {b} {e} {sub} npn13G2 Nx={nx} le=0.9u we=0.07u m={m}"),
            Device::Mos {
                name,
                d,
                g,
                s,
                b,
                model,
                w,
                l,
                ng,
                ..
            } => {
                format!(
                    "M{name} {d} {g} {s} {b} {} W={}u L={}u ng={ng} m=1",
                    model.name(),
                    fmt_um(*w),
                    fmt_um(*l)
                )
            }
        }
    }
    fn spice(&self) -> String {
        match self {
            Device::Diode {
                name,
                anode,
                cathode,
                model,
                w,
                l,
                m,
                esd: true,
            } => {
                // One junction of the fingers' summed area and perimeter.
                let (a, _) = diode_area_perimeter(*w * *m as Nm, *l);
                format!(
                    "D{name} {anode} {cathode} {} area={a} pj={}",
                    model.esd_card(),
                    fmt_um(2 * (*w + *l) * *m as Nm)
                )
            }
            Device::Diode {
                name,
                anode,
                cathode,
                model,
                w,
                l,
                m,
                esd: false,
            } => format!(
                "XD{name} {anode} {cathode} {} w={}u l={}u m={m}",
                model.name(),
                fmt_um(*w),
                fmt_um(*l)
            ),
            Device::Rppd {
                name,
                a,
                b,
                bulk,
                w,
                l,
            } => format!(
                "XR{name} {a} {b} {bulk} rppd w={}u l={}u b=0 m=1",
                fmt_um(*w),
                fmt_um(*l)
            ),
            // The kit's npn13G2 model scales with Nx only (le/we are not read). `m` parallel
            // devices are written as m instances (`XQ{name}_1` ..), never as one `m=` line: the
            // kit's mismatch section draws one agauss() per instance, so `m=8` would give eight
            // matched units a single draw (the CDL keeps `m=`, which LVS reads the same).
            Device::Npn {
                name,
                c,
                b,
                e,
                sub,
                nx,
                m,
            } => {
                if *m <= 1 {
                    format!("XQ{name} {c} {b} {e} {sub} npn13G2 Nx={nx} m=1")
                } else {
                    (1..=*m)
                        .map(|k| format!("XQ{name}_{k} {c} {b} {e} {sub} npn13G2 Nx={nx} m=1"))
                        .collect::<Vec<_>>()
                        .join("\n")
                }
            }
            Device::Mos {
                name,
                d,
                g,
                s,
                b,
                model,
                w,
                l,
                ng,
                pairs,
            } => {
                let line = |suffix: &str, w: Nm, ng: u32, m: u32| {
                    format!(
                        "XM{name}{suffix} {d} {g} {s} {b} {} w={}u l={}u ng={ng} m={m}",
                        model.name(),
                        fmt_um(w),
                        fmt_um(*l)
                    )
                };
                if !*pairs || *ng <= 2 {
                    return line("", *w, *ng, 1);
                }
                assert_eq!(
                    *w % *ng as Nm,
                    0,
                    "XM{name}: width not a whole number of fingers"
                );
                let wf = *w / *ng as Nm;
                let mut s = line("", 2 * wf, 2, *ng / 2);
                if *ng % 2 == 1 {
                    s += &format!("\n{}", line("_1", wf, 1, 1));
                }
                s
            }
        }
    }
}

impl Device {
    /// The device with its name prefixed and every net mapped by `f`.
    pub fn mapped(&self, prefix: &str, f: &dyn Fn(&str) -> String) -> Device {
        let mut d = self.clone();
        let nets: Vec<&mut String> = match &mut d {
            Device::Diode {
                name,
                anode,
                cathode,
                ..
            } => vec![name, anode, cathode],
            Device::Rppd {
                name, a, b, bulk, ..
            } => vec![name, a, b, bulk],
            Device::Npn {
                name, c, b, e, sub, ..
            } => vec![name, c, b, e, sub],
            Device::Mos {
                name, d, g, s, b, ..
            } => vec![name, d, g, s, b],
        };
        let mut it = nets.into_iter();
        let name = it.next().unwrap();
        *name = format!("{prefix}{name}");
        for n in it {
            *n = f(n);
        }
        d
    }
}

/// Area (µm², as text) and perimeter (µm, as text) of one w x l junction.
pub fn diode_area_perimeter(w: Nm, l: Nm) -> (String, String) {
    let area_um2 = (w as f64 * l as f64) * 1e-6;
    let a = format!("{:.6}", area_um2);
    let a = a.trim_end_matches('0').trim_end_matches('.').to_string();
    (a, fmt_um(2 * (w + l)))
}

/// A subcircuit: its name equals the GDS top cell, its ports are the labelled nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|s| s.to_string()).collect(),
            devices: vec![],
        }
    }

    /// Adds the devices of `child` as a flat part of this circuit: each device renamed
    /// `prefix` + its name, each of the child's ports on the net `conn` gives for it, and its
    /// internal nets renamed `prefix` + net (a block's netlist stays flat, so LVS compares
    /// devices, never a black box).
    pub fn absorb(&mut self, child: &Subckt, prefix: &str, conn: &[(&str, &str)]) {
        let map = |n: &str| -> String {
            match conn.iter().find(|(p, _)| p.eq_ignore_ascii_case(n)) {
                Some((_, net)) => net.to_string(),
                None => {
                    assert!(
                        !child.ports.iter().any(|p| p.eq_ignore_ascii_case(n)),
                        "port {n} of {} left unconnected",
                        child.name
                    );
                    format!("{prefix}{n}")
                }
            }
        };
        for d in &child.devices {
            self.devices.push(d.mapped(prefix, &map));
        }
    }

    /// The LVS view.
    pub fn cdl(&self) -> String {
        self.write(Device::cdl, "* CDL (LVS view) written by olguard")
    }

    /// The simulation view; the bench loads the kit's libraries.
    pub fn spice(&self) -> String {
        self.write(
            Device::spice,
            "* SPICE (ngspice view) written by olguard; needs the kit's model libraries",
        )
    }

    fn write(&self, line: fn(&Device) -> String, header: &str) -> String {
        let mut s = String::new();
        writeln!(s, "{header}").unwrap();
        writeln!(s, ".SUBCKT {} {}", self.name, self.ports.join(" ")).unwrap();
        for d in &self.devices {
            writeln!(s, "{}", line(d)).unwrap();
        }
        writeln!(s, ".ENDS {}", self.name).unwrap();
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn one_diode() -> Subckt {
        let mut s = Subckt::new("d", &["A", "K"]);
        s.devices.push(Device::Diode {
            name: "0".into(),
            anode: "A".into(),
            cathode: "K".into(),
            model: DiodeModel::Dantenna,
            w: 360,
            l: 2000,
            m: 2,
            esd: false,
        });
        s
    }

    #[test]
    fn cdl_uses_primitive_d_line_with_area_and_perimeter() {
        let cdl = one_diode().cdl();
        assert!(cdl.contains(".SUBCKT d A K"), "{cdl}");
        assert!(cdl.contains("D0 A K dantenna A=0.72p P=4.72u m=2"), "{cdl}");
    }

    #[test]
    fn esd_diode_uses_the_forward_card_with_summed_area() {
        let mut s = one_diode();
        if let Device::Diode { esd, .. } = &mut s.devices[0] {
            *esd = true;
        }
        assert!(s.cdl().contains("D0 A K dantenna A=0.72p P=4.72u m=2"));
        let sp = s.spice();
        assert!(sp.contains("D0 A K diodevss_mod area=1.44 pj=9.44"), "{sp}");
    }

    #[test]
    fn absorb_renames_devices_and_internal_nets() {
        let mut top = Subckt::new("top", &["P", "N"]);
        let mut child = one_diode();
        child.devices.push(Device::Rppd {
            name: "1".into(),
            a: "K".into(),
            b: "X".into(),
            bulk: "A".into(),
            w: 500,
            l: 1000,
        });
        top.absorb(&child, "U1_", &[("A", "N"), ("K", "P")]);
        let cdl = top.cdl();
        assert!(cdl.contains("DU1_0 N P dantenna"), "{cdl}");
        assert!(cdl.contains("RU1_1 P U1_X N rppd"), "{cdl}");
    }

    #[test]
    fn parallel_npn_units_are_one_instance_each_in_the_spice_view() {
        // one mismatch draw per unit: m = 8 must not become one `m=8` line
        let mut s = Subckt::new("q", &["C", "E"]);
        s.devices.push(Device::Npn {
            name: "2".into(),
            c: "C".into(),
            b: "C".into(),
            e: "E".into(),
            sub: "E".into(),
            nx: 1,
            m: 8,
        });
        let sp = s.spice();
        for k in 1..=8 {
            assert!(
                sp.contains(&format!("XQ2_{k} C C E E npn13G2 Nx=1 m=1\n")),
                "{sp}"
            );
        }
        assert!(!sp.contains("m=8"), "{sp}");
        assert!(s
            .cdl()
            .contains("Q2 C C E E npn13G2 Nx=1 le=0.9u we=0.07u m=8"));
    }

    #[test]
    fn spice_calls_the_kit_subcircuit() {
        let sp = one_diode().spice();
        assert!(sp.contains("XD0 A K dantenna w=0.36u l=2u m=2"), "{sp}");
    }

    #[test]
    fn mos_in_finger_pairs_keeps_the_cdl_and_splits_the_spice_view() {
        let mut s = Subckt::new("m", &["D", "G", "S"]);
        let mos = |ng: u32| {
            Device::mos(
                "0",
                "D",
                "G",
                "S",
                "S",
                MosModel::HvNmos,
                ng as Nm * 16_000,
                450,
                ng,
            )
        };
        s.devices.push(mos(212).in_finger_pairs());
        assert!(s
            .cdl()
            .contains("M0 D G S S sg13_hv_nmos W=3392u L=0.45u ng=212 m=1"));
        let sp = s.spice();
        assert!(
            sp.contains("XM0 D G S S sg13_hv_nmos w=32u l=0.45u ng=2 m=106\n"),
            "{sp}"
        );
        s.devices[0] = mos(15).in_finger_pairs();
        let sp = s.spice();
        assert!(
            sp.contains("XM0 D G S S sg13_hv_nmos w=32u l=0.45u ng=2 m=7\n"),
            "{sp}"
        );
        assert!(
            sp.contains("XM0_1 D G S S sg13_hv_nmos w=16u l=0.45u ng=1 m=1\n"),
            "{sp}"
        );
        s.devices[0] = mos(15);
        assert!(s
            .spice()
            .contains("XM0 D G S S sg13_hv_nmos w=240u l=0.45u ng=15 m=1\n"));
    }
}
