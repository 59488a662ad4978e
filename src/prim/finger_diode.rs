//! Interdigitated finger diodes, as the complementary-SCR protection paper's Fig. 3 draws them:
//! junction fingers alternate with tie fingers (teeth of the surrounding guard ring), so every
//! finger has a tap on both sides and the ring closes around all of them.
//!
//! - `NPlusInPSub`: N+ fingers (cathode K) in pwell, p+ teeth and a p+ substrate ring (anode A);
//!   kit device `dantenna`.
//! - `PPlusInNWell`: P+ fingers (anode A) in NWell, n+ teeth and an n+ NWell ring (cathode K);
//!   kit device `dpantenna`.
//!
//! Each finger has a contact column (or array) along its whole length, Metal1 over it, and a
//! Metal2 strip with Via1 along it; a Metal2 bar across the finger tops joins the fingers.

use super::draw::{contacts, cuts_bound, vias1, ABUT_END_MARGIN, CONTACT_STRIP_W};
use super::guard_ring::{ring_shapes_bound, GuardRing, RingKind};
use super::{name_um, require, require_min, ParamError, Preset, Primitive};
use crate::geom::{snap_up, Layout, Rect};
use crate::netlist::{Device, DiodeModel, Subckt};
use crate::params::{Default, Param, Params};
use crate::tech::itf;
use crate::tech::pulse::Stress;
use crate::tech::*;
use serde_json::Value;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DiodePolarity {
    NPlusInPSub,
    PPlusInNWell,
}

#[derive(Clone, Debug, PartialEq)]
pub struct FingerDiode {
    pub polarity: DiodePolarity,
    /// Number of junction fingers.
    pub fingers: u32,
    /// Junction finger width (across the finger), nm.
    pub w: Nm,
    /// Junction finger length, nm.
    pub l: Nm,
    /// Width of the tie teeth and of the ring, nm.
    pub tap_w: Nm,
    /// Space from each junction finger to the tie Activ around it, nm (at least `min_gap`).
    pub gap: Nm,
    /// A second, outer ring of the opposite tie type (n+ NWell ring `VDD` around the n+ diode,
    /// p+ substrate ring `VSS` around the p+ diode): the collector ring that breaks the
    /// parasitic pnpn path between neighbouring diodes.
    pub outer_ring: bool,
    /// Peak HBM current (mA) the diode carries as an ESD device; 0 when it is not on an ESD
    /// path. It sizes the two Metal2 bars, and `check` holds every finger and tie strip, their
    /// contacts and vias against it (`tech::pulse`).
    pub i_pulse_ma: u32,
    /// The SPICE view uses the kit's forward ESD card for this junction (see `Device::Diode`).
    pub esd: bool,
}

/// Smallest height of a Metal2 bar that joins strips: one Via1 with its endcaps.
const BAR_H: Nm = V1_a + 2 * V1_c1;

impl FingerDiode {
    pub fn preset(polarity: DiodePolarity, p: Preset) -> FingerDiode {
        match p {
            // Smallest legal junction: one contact strip wide, long enough for the M2 area rule.
            Preset::Min => FingerDiode::new(
                polarity,
                1,
                CONTACT_STRIP_W,
                min_length(CONTACT_STRIP_W),
                CONTACT_STRIP_W,
            ),
            // Largest drawn: 16 fingers of 4 x 40 µm (2560 µm² of junction).
            // with the outer ring, as the pad cell draws them.
            Preset::Max => FingerDiode {
                outer_ring: true,
                ..FingerDiode::new(polarity, 16, 4_000, 40_000, 600)
            },
        }
    }

    /// A diode at the smallest finger-to-tie gap its rules allow.
    pub fn new(polarity: DiodePolarity, fingers: u32, w: Nm, l: Nm, tap_w: Nm) -> FingerDiode {
        let mut d = FingerDiode {
            polarity,
            fingers,
            w,
            l,
            tap_w,
            gap: 0,
            outer_ring: false,
            i_pulse_ma: 0,
            esd: false,
        };
        d.gap = d.min_gap().0;
        d
    }

    /// An ESD diode as a pad cell draws it: with the outer ring, its metal and cuts sized for
    /// `i_pulse_ma`, its SPICE view on the kit's forward ESD card.
    pub fn esd(
        polarity: DiodePolarity,
        fingers: u32,
        w: Nm,
        l: Nm,
        tap_w: Nm,
        i_pulse_ma: u32,
    ) -> FingerDiode {
        FingerDiode {
            outer_ring: true,
            i_pulse_ma,
            esd: true,
            ..FingerDiode::new(polarity, fingers, w, l, tap_w)
        }
    }

    /// Parameters (lengths in µm): the gap defaults to the smallest legal one.
    pub const PARAMS: &'static [Param] = &[
        Param::count(
            "fingers",
            1,
            256,
            "16 times the pad's 16-finger diode; the shape budget bounds fingers by their size",
        ),
        Param::len("w"),
        Param::len("l"),
        Param::len("tap_w").or(Default::Len(CONTACT_STRIP_W)),
        Param::len("gap").or(Default::Derived),
        Param::flag("outer_ring"),
        super::I_PULSE_MA,
        Param::flag("esd"),
    ];

    pub fn from_json(polarity: DiodePolarity, v: &Value) -> Result<FingerDiode, ParamError> {
        let p = Params::parse(FingerDiode::PARAMS, v)?;
        let mut d = FingerDiode::new(
            polarity,
            p.count("fingers"),
            p.len("w"),
            p.len("l"),
            p.len("tap_w"),
        );
        d.gap = p.opt_len("gap").unwrap_or(d.gap);
        d.outer_ring = p.flag("outer_ring");
        d.i_pulse_ma = p.count("i_pulse_ma");
        d.esd = p.flag("esd");
        Ok(d)
    }

    fn ring_kind(&self) -> RingKind {
        match self.polarity {
            DiodePolarity::NPlusInPSub => RingKind::Substrate,
            DiodePolarity::PPlusInNWell => RingKind::Well,
        }
    }

    /// (junction net, tie net): the finger net and the ring/teeth net.
    fn nets(&self) -> (&'static str, &'static str) {
        match self.polarity {
            DiodePolarity::NPlusInPSub => ("K", "A"),
            DiodePolarity::PPlusInNWell => ("A", "K"),
        }
    }

    /// Smallest space from a junction finger to the tie Activ around it, and the rule that sets
    /// it: the largest of the rules that meet in that gap.
    pub fn min_gap(&self) -> (Nm, &'static str) {
        let m1 = m1_space(self.w.max(self.tap_w));
        let mut c = vec![
            (Act_b, "Act.b"),
            (m1, "M1.b/M1.e/M1.f"),
            (mn_space(self.w.max(self.tap_w)), "M2.b/M2.e/M2.f"),
            (DIODE_MARKER_MARGIN + GRID, "Recog.diode margin"),
        ];
        match self.polarity {
            DiodePolarity::NPlusInPSub => c.push((pSD_c1 + pSD_d, "pSD.c1 + pSD.d")),
            DiodePolarity::PPlusInNWell => {
                c.push((pSD_c + pSD_d1, "pSD.c + pSD.d1"));
                // pSD of two fingers across a tooth must keep pSD.b.
                c.push((snap_up((pSD_b + 2 * pSD_c - self.tap_w + 1) / 2), "pSD.b"));
            }
        }
        c.into_iter().max_by_key(|x| x.0).unwrap()
    }

    /// Finger Activ rectangles, first finger at the origin.
    pub fn finger_rects(&self) -> Vec<Rect> {
        let pitch = self.w + 2 * self.gap + self.tap_w;
        (0..self.fingers as i64)
            .map(|i| Rect::new(i * pitch, 0, i * pitch + self.w, self.l))
            .collect()
    }

    fn ring(&self) -> GuardRing {
        GuardRing::tie(self.ring_kind(), self.tap_w, self.nets().1)
    }

    fn outer(&self) -> GuardRing {
        let (kind, net) = match self.polarity {
            DiodePolarity::NPlusInPSub => (RingKind::Well, "VDD"),
            DiodePolarity::PPlusInNWell => (RingKind::Substrate, "VSS"),
        };
        GuardRing::tie(kind, self.tap_w, net)
    }

    /// The pulse this diode is sized for, if it is on an ESD path.
    pub fn stress(&self) -> Option<Stress> {
        (self.i_pulse_ma > 0).then(|| Stress::hbm_current(self.i_pulse_ma as f64 * 1e-3))
    }

    /// Height of the two Metal2 bars: one via row, or the width that carries the pulse.
    pub fn bar_h(&self) -> Nm {
        self.stress()
            .map_or(0, |s| s.width_nm(Metal::M2))
            .max(BAR_H)
    }

    /// Metal2 space between a bar and the strips of the other comb.
    fn bar_space(&self) -> Nm {
        mn_space(self.bar_h().max(self.w).max(self.tap_w))
    }

    /// Tie teeth between neighbouring fingers, each spanning the ring's opening.
    fn teeth(&self, fingers: &[Rect], inner: Rect) -> Vec<Rect> {
        fingers
            .windows(2)
            .map(|f| {
                Rect::new(
                    f[0].x1 + self.gap,
                    inner.y0,
                    f[0].x1 + self.gap + self.tap_w,
                    inner.y1,
                )
            })
            .collect()
    }

    /// Every tie strip that carries current to the bottom bar: the teeth and the ring's sides.
    fn tie_strips(&self, fingers: &[Rect], inner: Rect) -> Vec<Rect> {
        let mut v = self.teeth(fingers, inner);
        v.push(Rect::new(
            inner.x0 - self.tap_w,
            inner.y0,
            inner.x0,
            inner.y1,
        ));
        v.push(Rect::new(
            inner.x1,
            inner.y0,
            inner.x1 + self.tap_w,
            inner.y1,
        ));
        v
    }

    /// A tie strip's Via1 region: below the top bar's space, and a via space above the row of
    /// vias that joins the ring's bottom side to the bottom bar.
    fn tie_via_region(&self, t: Rect, inner: Rect) -> Rect {
        Rect::new(t.x0, inner.y0 + V1_b1, t.x1, inner.y1 - self.bar_space())
    }

    /// Where a finger's Metal1 and Metal2 strip overlap (its Via1 region).
    fn finger_via_region(&self, f: &Rect) -> Rect {
        Rect::new(f.x0, f.y0.max(-self.gap + self.bar_space()), f.x1, f.y1)
    }

    /// Pulse checks: each finger carries 1/fingers of the pulse through its contacts, Via1 and
    /// Metal1 + Metal2 strip; each tooth takes half of each neighbour (1/fingers), each ring
    /// side half of the outer finger.
    fn check_pulse(&self, s: Stress) -> Result<(), ParamError> {
        let nf = self.fingers as f64;
        let finger = s.share(1.0 / nf);
        let f = self.finger_rects()[0];
        let strip = |w: Nm| s.line_capacity(Metal::M1, w) + s.line_capacity(Metal::M2, w);
        let need = |what: &str, have: f64, need: f64, param: &str| {
            require(
                have >= need,
                param,
                "HBM pulse (tech::pulse, ITF figures)",
                format!("{what}: {have:.3} available, {need:.3} needed"),
            )
        };
        need(
            "finger strip current (A)",
            strip(self.w),
            finger.i_pk,
            "fingers",
        )?;
        need(
            "contacts per finger",
            contacts(f, 0).len() as f64,
            finger.cuts(itf::CONT) as f64,
            "fingers",
        )?;
        need(
            "Via1 per finger",
            vias1(self.finger_via_region(&f)).len() as f64,
            finger.cuts(itf::VIA1) as f64,
            "fingers",
        )?;
        let tie = if self.fingers > 1 {
            finger
        } else {
            s.share(0.5)
        };
        need(
            "tie strip current (A)",
            strip(self.tap_w),
            tie.i_pk,
            "tap_w",
        )?;
        let inner = Rect::new(-self.gap, -self.gap, f.x1 + self.gap, self.l + self.gap);
        let side = Rect::new(inner.x0 - self.tap_w, inner.y0, inner.x0, inner.y1);
        need(
            "contacts per tie strip",
            contacts(side, ABUT_END_MARGIN).len() as f64,
            tie.cuts(itf::CONT) as f64,
            "tap_w",
        )?;
        need(
            "Via1 per tie strip",
            vias1(Rect::new(
                side.x0,
                side.y0,
                side.x1,
                side.y1 - self.bar_space(),
            ))
            .len() as f64,
            tie.cuts(itf::VIA1) as f64,
            "tap_w",
        )
    }

    fn ports(&self) -> Vec<&'static str> {
        let mut p = vec!["A", "K"];
        if self.outer_ring {
            p.push(match self.polarity {
                DiodePolarity::NPlusInPSub => "VDD",
                DiodePolarity::PPlusInNWell => "VSS",
            });
        }
        p
    }
}

/// Shortest finger of width `w` that meets Activ area (Act.d) and Metal2 area (M2.d).
fn min_length(w: Nm) -> Nm {
    let need = Act_d.max(Mn_d).max(M1_d);
    let l = (need + w - 1) / w;
    ((l + GRID - 1) / GRID * GRID).max(CONTACT_STRIP_W)
}

impl Primitive for FingerDiode {
    fn cell_name(&self) -> String {
        let tag = match self.polarity {
            DiodePolarity::NPlusInPSub => "ndiode",
            DiodePolarity::PPlusInNWell => "pdiode",
        };
        let outer = if self.outer_ring { "_or" } else { "" };
        format!(
            "{tag}_f{}_w{}_l{}_t{}_g{}{outer}",
            self.fingers,
            name_um(self.w),
            name_um(self.l),
            name_um(self.tap_w),
            name_um(self.gap)
        )
    }

    fn check(&self) -> Result<(), ParamError> {
        require(
            self.fingers >= 1,
            "fingers",
            "count",
            "a diode needs at least one finger",
        )?;
        require_min(
            self.w,
            CONTACT_STRIP_W,
            "w",
            "Cnt.a + 2 Cnt.c (one contact across the finger)",
        )?;
        require_min(self.l, CONTACT_STRIP_W, "l", "Cnt.a + 2 Cnt.c")?;
        require_min(
            self.l,
            min_length(self.w),
            "l",
            "Act.d / M2.d (finger area)",
        )?;
        require_min(
            self.tap_w,
            CONTACT_STRIP_W,
            "tap_w",
            "Cnt.a + 2 Cnt.c (one contact across the tie)",
        )?;
        let (min_gap, rule) = self.min_gap();
        require_min(self.gap, min_gap, "gap", rule)?;
        if let Some(s) = self.stress() {
            self.check_pulse(s)?;
        }
        // Every point of a finger must lie within LU.a/LU.b of a tie; ties flank both sides.
        let lu = match self.polarity {
            DiodePolarity::NPlusInPSub => ("LU.b", LU_b),
            DiodePolarity::PPlusInNWell => ("LU.a", LU_a),
        };
        require(
            self.w / 2 + self.gap <= lu.1,
            "w",
            lu.0,
            "finger centre too far from its ties",
        )
    }

    fn shapes_bound(&self) -> u64 {
        let (f, t) = (self.fingers as u64, self.tap_w);
        let pitch = self.w + 2 * self.gap + t;
        let (w, h) = (self.fingers as Nm * pitch + t, self.l + 2 * self.gap);
        // Per finger: Activ, Metal1, marker, Metal2, pSD, contacts and vias; per tie strip
        // (teeth and the ring's sides): Activ, Metal1, pSD, Metal2, contacts and vias; the bars
        // and their pins, the Via1 row on the ring's bottom side, the NWell; the ring, and the
        // outer ring.
        let outer = w + 4 * t;
        // The outer ring also goes around the two bars (as tall as the pulse needs).
        let rings = ring_shapes_bound(outer, h + 4 * t, t)
            + if self.outer_ring {
                ring_shapes_bound(outer, h + 4 * t + 2 * self.bar_h(), t)
            } else {
                0
            };
        f * (5 + 2 * cuts_bound(self.w, self.l))
            + (f + 1) * (4 + 2 * cuts_bound(t, h))
            + 7
            + cuts_bound(outer, t)
            + rings
    }

    fn layout(&self) -> Layout {
        let (jnet, tnet) = self.nets();
        let g = self.gap;
        let fingers = self.finger_rects();
        let inner = fingers
            .iter()
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap()
            .grow(g);
        let mut l = self.ring().draw(inner);
        l.name = self.cell_name();
        if self.polarity == DiodePolarity::PPlusInNWell {
            l.rect(NWELL, inner.grow(self.tap_w + NW_e));
        }
        let (bar_h, sb) = (self.bar_h(), self.bar_space());
        // Junction comb: every finger's Metal2 strip rises into the top bar.
        let top_bar = Rect::new(
            fingers[0].x0,
            inner.y1,
            fingers[fingers.len() - 1].x1,
            inner.y1 + bar_h,
        );
        for f in &fingers {
            l.rect(ACTIV, *f);
            l.rect(METAL1, *f);
            l.rects(CONT, contacts(*f, 0));
            l.rect(RECOG_DIODE, f.grow(DIODE_MARKER_MARGIN));
            let strip = Rect::new(f.x0, inner.y0 + sb, f.x1, inner.y1);
            l.rect(METAL2, strip);
            l.rects(VIA1, vias1(self.finger_via_region(f)));
            if self.polarity == DiodePolarity::PPlusInNWell {
                l.rect(PSD, f.grow(pSD_c));
            }
        }
        l.rect(METAL2, top_bar);
        l.pin(jnet, Metal::M2, top_bar);
        // Tie comb: teeth between neighbouring fingers (abutting the ring at both ends) and the
        // ring's two sides, each with a Metal2 strip down into the bottom bar, which also sits
        // on the ring's bottom side.
        for tooth in self.teeth(&fingers, inner) {
            l.rect(ACTIV, tooth);
            l.rect(METAL1, tooth);
            l.rects(CONT, contacts(tooth, ABUT_END_MARGIN));
            if self.polarity == DiodePolarity::NPlusInPSub {
                l.rect(PSD, tooth.grow_xy(pSD_c1, 0));
            }
        }
        let outer = inner.grow(self.tap_w);
        let bottom_bar = Rect::new(outer.x0, inner.y0 - bar_h, outer.x1, inner.y0);
        for t in self.tie_strips(&fingers, inner) {
            let strip = Rect::new(t.x0, bottom_bar.y0, t.x1, inner.y1 - sb);
            l.rect(METAL2, strip);
            l.rects(VIA1, vias1(self.tie_via_region(t, inner)));
        }
        l.rect(METAL2, bottom_bar);
        let ring_bottom = Rect::new(outer.x0, outer.y0, outer.x1, inner.y0);
        l.rects(
            VIA1,
            vias1(Rect::new(
                outer.x0,
                ring_bottom.y0.max(bottom_bar.y0),
                outer.x1,
                inner.y0,
            )),
        );
        l.pin(tnet, Metal::M2, bottom_bar);
        if self.outer_ring {
            l = self.outer().around(&l, self.tap_w);
        }
        l
    }

    fn schematic(&self) -> Subckt {
        let (model, anode, cathode) = match self.polarity {
            DiodePolarity::NPlusInPSub => (DiodeModel::Dantenna, "A", "K"),
            DiodePolarity::PPlusInNWell => (DiodeModel::Dpantenna, "A", "K"),
        };
        let mut s = Subckt::new(&self.cell_name(), &self.ports());
        s.devices.push(Device::Diode {
            name: "0".into(),
            anode: anode.into(),
            cathode: cathode.into(),
            model,
            w: self.w,
            l: self.l,
            m: self.fingers,
            esd: self.esd,
        });
        s
    }
}

#[cfg(test)]
mod tests;
