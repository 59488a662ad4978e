//! ref8's floorplan and routing: the band (start-up devices, MN1, MN2) along the bottom, the
//! npn, the mirror's four rows and the rppd array above it, lanes over the band, drops, the
//! mirror's joins and taps, the rails.

use super::{RefBlock, LANES, RES};
use crate::blocks::place::{row, Anchor, Cells, Placed};
use crate::blocks::route::{Router, Wire, PATCH, TRUNK_PITCH as PITCH, WIRE};
use crate::geom::{snap_down, Layout, Orient, Rect};
use crate::prim::Primitive;
use crate::tech::*;

/// Height of the VSS rail (Metal5) along the bottom edge.
const RAIL_H: Nm = 2_000;
/// Smallest distance between two drops of different nets that pass each other's patches.
const DROP_SP: Nm = WIRE / 2 + PATCH / 2 + Mn_b;
/// Branch output taps: pitch along the mirror's drain tracks.
const IOUT_PITCH: Nm = 16_000;
/// Pitch of the mirror's verticals (a tap patch, Metal3/Metal4 space and margin).
const VSLOT: Nm = 1_600;

impl RefBlock {
    /// Draws the block: places the parts, routes them, and returns the layout with the routed
    /// wires (or why this parameter set cannot be floorplanned).
    pub(super) fn draw(&self) -> Result<(Layout, Vec<Wire>), String> {
        let g = self.gap;
        let (npn, res, mir) = (self.npn(), self.res(), self.mirror());
        let (mn, ms1, ms2, ms3) = (self.mn(), self.ms1(), self.ms2(), self.ms3());
        // The band along the bottom: the start-up devices in a row, then MN1 and MN2 side by
        // side, both mirrored about x (same orientation) so that their tracks run along the
        // band's bottom and the lanes pass over their fingers.
        let mut cells = Cells::new();
        let band = vec![
            Placed::new(&mut cells, &ms3, Orient::R0),
            Placed::new(&mut cells, &ms1, Orient::R0),
            Placed::new(&mut cells, &ms2, Orient::R0),
            Placed::new(&mut cells, &mn, Orient::MirrorY),
            Placed::new(&mut cells, &mn, Orient::MirrorY),
        ];
        // The two start-up PMOS side by side, their NWells NW.b apart, under the mirror's left
        // end (right of the npn column), whose source track carries their VDD.
        let npn_w = Placed::new(&mut cells, &npn, Orient::R0).bbox().width();
        let is_p = |p: &Placed| p.cell.flattened().shapes_on(NWELL).next().is_some();
        let band_gap = |a: &Placed, b: &Placed| match (is_p(a), is_p(b)) {
            (true, true) => g.max(NW_b),
            (false, true) => g.max(npn_w + g - a.bbox().x1),
            _ => g,
        };
        let [s3, s1, s2, n1, n2]: [Placed; 5] = row(band, 0, 0, band_gap).try_into().unwrap();
        let band = [&s1, &s2, &s3, &n1, &n2];
        let band_top = band.iter().map(|p| p.bbox().y1).max().unwrap();
        // The top row: the npn at the left edge, unturned (the kit's LVS deck reads an
        // npn13G2's emitter width along x: a turned device would extract we and le exchanged);
        // the mirror in four rows, its lower pair and that pair turned by 180° abutting above
        // it (their NWells merge); the rppd array.
        let y_top = band_top + g;
        let q = Placed::new(&mut cells, &npn, Orient::R0).at(Anchor::BottomLeft, 0, y_top);
        let qb = q.bbox();
        let half = mir.quad_half_layout();
        let ma = Placed::of_layout(&mut cells, &half, Orient::R0).at(
            Anchor::BottomLeft,
            qb.x1 + g,
            y_top,
        );
        let mh = Placed::of_layout(&mut cells, &half, Orient::R180).at(
            Anchor::BottomLeft,
            qb.x1 + g,
            ma.bbox().y1,
        );
        let (mab, mhb) = (ma.bbox(), mh.bbox());
        let mb = Rect::new(mab.x0.min(mhb.x0), mab.y0, mab.x1.max(mhb.x1), mhb.y1);
        let r = Placed::new(&mut cells, &res, Orient::R0).at(Anchor::BottomLeft, mb.x1 + g, y_top);
        let rb = r.bbox();
        let h = mb.y1.max(rb.y1).max(qb.y1);
        let w = rb.x1.max(n2.bbox().x1);

        // Lanes over the band, above every band track.
        let band_tracks = band
            .iter()
            .flat_map(|p| ["S", "D", "G"].map(|t| p.track(t)))
            .collect::<Result<Vec<_>, _>>()?;
        let lane_y0 = band_tracks.iter().map(|t| t.y1).max().unwrap() + 2 * Mn_b + WIRE / 2;
        let lanes: Vec<Rect> = (0..LANES.len())
            .map(|k| {
                let y0 = crate::geom::snap_up(lane_y0 + k as Nm * PITCH);
                Rect::new(0, y0, 0, y0 + WIRE)
            })
            .collect();
        if lanes[LANES.len() - 1].y1 + 2 * Mn_b + PATCH / 2 > y_top {
            return Err("the lanes do not fit over the band".into());
        }
        let lane_of = |net: &str| lanes[LANES.iter().position(|n| *n == net).unwrap()];

        let mut l = Layout::new(&self.cell_name());
        for p in [&q, &s1, &s2, &s3, &n1, &n2, &ma, &mh, &r] {
            p.draw(&mut l);
        }
        let mut rt = Router::new(l);
        let mut lane_x: Vec<(Nm, Nm)> = vec![(Nm::MAX, Nm::MIN); LANES.len()];
        let mut use_lane = |net: &str, x: Nm| {
            let k = LANES.iter().position(|n| *n == net).unwrap();
            lane_x[k] = (lane_x[k].0.min(x), lane_x[k].1.max(x));
        };
        // x of every vertical drawn so far (drops, trunks, stacks reaching past a track).
        let mut busy: Vec<Nm> = vec![];
        let sp = 2 * DROP_SP;
        let nudge = |x: Nm, busy: &[Nm], lo: Nm, hi: Nm| -> Result<Nm, String> {
            for k in 0..400 {
                for s in [1, -1] {
                    let c = snap_down(x + s * k * 100);
                    if c >= lo && c <= hi && busy.iter().all(|&b| (b - c).abs() >= sp) {
                        return Ok(c);
                    }
                }
            }
            Err(format!("no free x for a drop near {x}"))
        };

        // rppd array pins (fixed by the array).
        let pad_x = |p: Rect| snap_down((p.x0 + p.x1) / 2);
        let top = |p: Rect| p.y0 > rb.y0 + rb.height() / 2;
        let mut rpins = vec![];
        for k in 0..RES.len() {
            let (pa, pb) = (
                r.track(&format!("A{}", k + 1))?,
                r.track(&format!("B{}", k + 1))?,
            );
            if top(pa) {
                return Err("an rppd A terminal is not at the bottom".into());
            }
            busy.extend([pad_x(pa), pad_x(pb)]);
            rpins.push((pa, pb));
        }

        // npn: the collector and base trunks on down to their lanes on Metal4; the emitter
        // trunks up to Metal5 at their lower ends and down to the VSS rail.
        let (c2, b2, c1, b1) = (
            q.track("C2")?,
            q.track("B2")?,
            q.track("C1")?,
            q.track("B1")?,
        );
        let (e1, e2) = (q.track("E1")?, q.track("E2")?);
        for (t, net) in [(c2, "Q2N"), (b2, "Q2N"), (c1, "A"), (b1, "A")] {
            let x = snap_down((t.x0 + t.x1) / 2);
            let ln = lane_of(net);
            rt.vline(net, METAL4, x, ln.y0, t.y0 + WIRE);
            rt.via3(net, x, ln);
            use_lane(net, x);
            busy.push(x);
        }
        for e in [e1, e2] {
            let land = Rect::new(e.x0, e.y0, e.x1, e.y0 + PATCH);
            rt.stack("VSS", land, Metal::M4, Metal::M5);
            rt.put("VSS", METAL5, Rect::new(e.x0, 0, e.x1, land.y1));
            busy.push(snap_down((e.x0 + e.x1) / 2));
        }

        // Start-up NMOS (the sink MS3): S (VSS) down to the rail on Metal5, D and G up to
        // their lanes.
        let small = |p: &Placed| -> Result<[Nm; 3], String> {
            let t = p.track("D")?;
            let (a, b) = (t.x0 + PATCH / 2 + 100, t.x1 - PATCH / 2 - 100);
            Ok([a, (a + b) / 2, b].map(snap_down))
        };
        {
            let (d, gnet) = ("SU", "NB");
            let [xs, xd, xg] = small(&s3)?;
            if xd - xs < DROP_SP {
                return Err("the start-up NMOS is too narrow for its three taps".into());
            }
            let s = rt.tap("VSS", s3.track("S")?, xs, Metal::M2, Metal::M5);
            rt.vline("VSS", METAL5, xs, 0, s.y1);
            rt.drop_to_lane(d, xd, s3.track("D")?, Metal::M2, lane_of(d));
            use_lane(d, xd);
            rt.drop_to_lane(gnet, xg, s3.track("G")?, Metal::M2, lane_of(gnet));
            use_lane(gnet, xg);
            busy.extend([xs, xd, xg]);
        }
        // Start-up PMOS (the injection MS1 and the copy MS2): taps right of the npn's trunks;
        // D and G down to their lanes, S and the ring up on Metal4 to the VDD rail over the
        // mirror's lower source track.
        let trunks_x1 = [c2, b2, c1, b1, e1, e2].iter().map(|t| t.x1).max().unwrap();
        let vdd_y = ma.track("S")?;
        let mut x_from = (s3.bbox().x1 + sp).max(trunks_x1 + sp).max(mb.x0 + PATCH);
        for (p, d, gnet) in [(&s1, "NG", "SU"), (&s2, "SU", "PG")] {
            let (st, dt, gt) = (p.track("S")?, p.track("D")?, p.track("G")?);
            let ring = ring_side(p, "B", 0)?;
            // The VDD verticals end on the mirror's lowest track (its source), under the
            // branch outputs' verticals, which start on the drain tracks above it.
            let x0 = x_from.max(st.x0.max(dt.x0).max(gt.x0) + PATCH / 2);
            let xs = [x0, x0 + sp, x0 + 2 * sp, x0 + 3 * sp].map(snap_down);
            if xs[2] + PATCH / 2 > st.x1.min(dt.x1).min(gt.x1) || xs[3] + PATCH > ring.x1 {
                return Err("a start-up PMOS is too short for its taps".into());
            }
            rt.drop_to_lane(d, xs[0], dt, Metal::M2, lane_of(d));
            use_lane(d, xs[0]);
            rt.drop_to_lane(gnet, xs[1], gt, Metal::M2, lane_of(gnet));
            use_lane(gnet, xs[1]);
            let s = rt.tap("VDD", st, xs[2], Metal::M2, Metal::M4);
            rt.vline("VDD", METAL4, xs[2], s.y0, vdd_y.y1);
            let rr = rt.tap("VDD", ring, xs[3], Metal::M1, Metal::M4);
            rt.vline("VDD", METAL4, xs[3], rr.y0, vdd_y.y1);
            for x in [xs[2], xs[3]] {
                rt.stack_at("VDD", x, vdd_y, Metal::M4, Metal::M5);
            }
            busy.extend(xs);
            x_from = xs[3] + sp;
        }

        // MN1 and MN2: taps mirror-symmetric about the line between them where the rppd's
        // drops leave room.
        let (t1, t2) = (n1.track("S")?, n2.track("S")?);
        let (lo1, hi1) = (t1.x0 + PATCH, t1.x1 - PATCH);
        let (lo2, hi2) = (t2.x0 + PATCH, t2.x1 - PATCH);
        let q1 = nudge(t1.x0 + t1.width() / 4, &busy, lo1, hi1)?;
        busy.push(q1);
        let c_1 = nudge((t1.x0 + t1.x1) / 2, &busy, lo1, hi1)?;
        busy.push(c_1);
        let q2 = nudge(t2.x1 - t2.width() / 4, &busy, lo2, hi2)?;
        busy.push(q2);
        let c_2 = nudge((t2.x0 + t2.x1) / 2, &busy, lo2, hi2)?;
        busy.push(c_2);
        let g2 = nudge(t2.x0 + t2.width() / 4, &busy, lo2, hi2)?;
        busy.push(g2);
        rt.drop_to_lane("A", q1, t1, Metal::M2, lane_of("A"));
        use_lane("A", q1);
        rt.drop_to_lane("B", q2, t2, Metal::M2, lane_of("B"));
        use_lane("B", q2);
        rt.drop_to_lane("NG", g2, n2.track("G")?, Metal::M2, lane_of("NG"));
        use_lane("NG", g2);
        rt.drop_to_lane("NB", c_2, n2.track("D")?, Metal::M2, lane_of("NB"));
        use_lane("NB", c_2);
        // MN1's drain and gate (both NG): taps on both tracks, one drop.
        let a = rt.tap("NG", n1.track("D")?, c_1, Metal::M2, Metal::M4);
        let b = rt.tap("NG", n1.track("G")?, c_1, Metal::M2, Metal::M4);
        let ln = lane_of("NG");
        rt.vline("NG", METAL4, c_1, a.y0.min(b.y0), ln.y1);
        rt.via3("NG", c_1, ln);
        use_lane("NG", c_1);

        // rppd array: A ends at the bottom, B ends at either end.
        let ma_g = ma.track("G")?;
        let mh_g = mh.track("G")?;
        let x_gt = snap_down(ma_g.x1.min(mh_g.x1) - PATCH);
        for (k, (_, a_net, b_net)) in RES.iter().enumerate() {
            let (pa, pb) = rpins[k];
            let (xa, xb) = (pad_x(pa), pad_x(pb));
            if *a_net == "PG" {
                // PG: down to its lane (the start-up's copy MS2), up to the lower mirror
                // half's G track height, Metal3 west onto its end.
                rt.drop_to_lane("PG", xa, pa, Metal::M2, lane_of("PG"));
                use_lane("PG", xa);
                let t = rt.tap("PG", pa, xa, Metal::M2, Metal::M4);
                rt.vline("PG", METAL4, xa, t.y0, ma_g.y1);
                let x0 = snap_down(x_gt - PATCH / 2);
                rt.put("PG", METAL3, Rect::new(x0, ma_g.y0, xa + WIRE / 2, ma_g.y1));
                rt.stack_at("PG", xa, ma_g, Metal::M3, Metal::M4);
            } else {
                rt.drop_to_lane(a_net, xa, pa, Metal::M2, lane_of(a_net));
                use_lane(a_net, xa);
            }
            if *b_net != "VSS" {
                rt.drop_to_lane(b_net, xb, pb, Metal::M2, lane_of(b_net));
                use_lane(b_net, xb);
            } else {
                // Up to Metal5 at the pin, down to the VSS rail.
                let t = rt.tap("VSS", pb, xb, Metal::M2, Metal::M5);
                rt.vline("VSS", METAL5, xb, 0, t.y1);
            }
        }

        // Mirror: the halves' tracks of one net joined by a Metal4 vertical through taps on
        // both; each vertical at its own x. Branch outputs symmetric about the centre, up to
        // pins on the top edge; VDD taps symmetric between them.
        let xc = snap_down((mb.x0 + mb.x1) / 2);
        let (ta, tb) = (ma.track("S")?, mh.track("S")?);
        let (tx0, tx1) = (ta.x0.max(tb.x0) + PATCH, ta.x1.min(tb.x1) - PATCH);
        let mut mx: Vec<Nm> = vec![x_gt];
        let iout_pitch = self.iout_pitch(&ma, &mh)?;
        let iout_xs = self.iout_taps(&ma, &mh, mb)?;
        // Every vertical drawn so far ends below the mirror's drain tracks, where the branch
        // outputs' verticals start (the band's drops at their lanes, the start-up's VDD on the
        // mirror's source track under them): only the mirror's own taps need the spacing.
        for (b, &x) in (1..=self.branches).zip(&iout_xs) {
            if x < tx0 || x > tx1 || (x - x_gt).abs() < sp {
                return Err("the branch taps do not fit along the mirror".into());
            }
            let net = Self::iout(b);
            let d = format!("D{}", b + 1);
            let tp = rt.tap(&net, ma.track(&d)?, x, Metal::M2, Metal::M4);
            rt.tap(&net, mh.track(&d)?, x, Metal::M2, Metal::M4);
            rt.vline(&net, METAL4, x, tp.y0, h);
            let x0 = snap_down(x - WIRE / 2);
            rt.l.pin(&net, Metal::M4, Rect::new(x0, h - 1_000, x0 + WIRE, h));
            mx.push(x);
        }
        let mut j = 0;
        while (j + 1) * iout_pitch / 2 < (tx1 - tx0) / 2 {
            let pair = [xc - j * iout_pitch, xc + j * iout_pitch];
            let clear = pair.iter().all(|&x| {
                x >= tx0
                    && x <= tx1
                    && busy.iter().all(|&v| (v - x).abs() >= sp)
                    && mx.iter().all(|&v| (v - x).abs() >= VSLOT)
            });
            if clear {
                for x in if j == 0 { &pair[..1] } else { &pair[..] } {
                    rt.tap("VDD", ta, *x, Metal::M2, Metal::M5);
                    rt.tap("VDD", tb, *x, Metal::M2, Metal::M5);
                    mx.push(*x);
                }
            }
            j += 1;
        }
        // G (PG) at the tracks' east end; GC (NB) and D1 (NG) down to their lanes; every
        // cascode midpoint X joined across the halves.
        let (ga, gb) = (
            rt.tap("PG", ma_g, x_gt, Metal::M2, Metal::M4),
            rt.tap("PG", mh_g, x_gt, Metal::M2, Metal::M4),
        );
        rt.vline("PG", METAL4, x_gt, ga.y0.min(gb.y0), ga.y1.max(gb.y1));
        let mut nets: Vec<(String, Option<&str>)> =
            vec![("GC".into(), Some("NB")), ("D1".into(), Some("NG"))];
        nets.extend((0..self.branches + 2).map(|d| (format!("X{d}"), None)));
        let mut x = tx0;
        for (t, lane_net) in nets {
            while x <= tx1
                && !(busy.iter().all(|&v| (v - x).abs() >= sp)
                    && mx.iter().all(|&v| (v - x).abs() >= VSLOT))
            {
                x += 100;
            }
            if x > tx1 {
                return Err("the mirror's joins do not fit along its tracks".into());
            }
            let net = match lane_net {
                Some(ln) => ln.to_string(),
                None => format!("P{t}"),
            };
            let (pa, pb) = (
                rt.tap(&net, ma.track(&t)?, x, Metal::M2, Metal::M4),
                rt.tap(&net, mh.track(&t)?, x, Metal::M2, Metal::M4),
            );
            let top_y = pa.y1.max(pb.y1);
            match lane_net {
                Some(ln) => {
                    let lane = lane_of(ln);
                    rt.vline(&net, METAL4, x, lane.y0, top_y);
                    rt.via3(&net, x, lane);
                    use_lane(ln, x);
                }
                None => rt.vline(&net, METAL4, x, pa.y0.min(pb.y0), top_y),
            }
            mx.push(x);
        }
        // VDD rails over both source tracks, joined over the rings' left sides, which stack up
        // to them.
        let mut rails = vec![];
        for (p, st) in [(&ma, ta), (&mh, tb)] {
            let rail = Rect::new(mb.x0, st.y0 - 850, mb.x1, st.y1 + 850);
            rt.put("VDD", METAL5, rail);
            let ml = ring_side(p, "B", 2)?;
            rt.stack(
                "VDD",
                Rect::new(ml.x0, st.y0 - 150, ml.x1, st.y1 + 150),
                Metal::M1,
                Metal::M5,
            );
            rails.push(rail);
        }
        let ml = ring_side(&ma, "B", 2)?;
        rt.put(
            "VDD",
            METAL5,
            Rect::new(mb.x0, rails[0].y0, ml.x1.max(mb.x0 + WIRE), rails[1].y1),
        );

        // Lanes over every drop that uses them.
        for (k, net) in LANES.iter().enumerate() {
            let (a, b) = lane_x[k];
            if a > b {
                continue;
            }
            let y = lanes[k];
            rt.put(
                net,
                METAL3,
                Rect::new(
                    snap_down(a - WIRE / 2),
                    y.y0,
                    snap_down(b - WIRE / 2) + WIRE,
                    y.y1,
                ),
            );
        }

        // Rings: every NMOS / substrate ring up to Metal5 at two points of its bottom side,
        // those of the top row down to the VSS rail on Metal5.
        for (p, net) in [(&q, "VSS"), (&s3, "B"), (&n1, "B"), (&n2, "B"), (&r, "VSS")] {
            let rbot = ring_side(p, net, 0)?;
            let (lo, hi) = (rbot.x0 + PATCH, rbot.x1 - PATCH);
            for want in [rbot.x0 + rbot.width() / 4, rbot.x1 - rbot.width() / 4] {
                // Band rings: nothing passes below their tracks; top-row rings: clear of the
                // drops that pass down through them.
                let x = if rbot.y0 > RAIL_H {
                    nudge(want, &busy, lo, hi)?
                } else {
                    snap_down(want)
                };
                let t = rt.tap("VSS", rbot, x, Metal::M1, Metal::M5);
                if rbot.y0 > RAIL_H {
                    rt.vline("VSS", METAL5, x, 0, t.y1);
                }
            }
        }
        let rail = Rect::new(0, 0, w, RAIL_H);
        rt.put("VSS", METAL5, rail);
        rt.l.pin("VDD", Metal::M5, rails[0]);
        rt.l.pin("VSS", Metal::M5, rail);
        Ok((rt.l, rt.wires))
    }
}

impl RefBlock {
    /// The mirror's source tracks' common span, less a tap patch at each end.
    fn tap_span(ma: &Placed, mh: &Placed) -> Result<(Nm, Nm), String> {
        let (ta, tb) = (ma.track("S")?, mh.track("S")?);
        Ok((ta.x0.max(tb.x0) + PATCH, ta.x1.min(tb.x1) - PATCH))
    }

    /// Pitch of the branch output taps: at most IOUT_PITCH, closer on a short mirror (a VDD
    /// tap between neighbours keeps VSLOT to each); even, so that the pairs stay symmetric.
    fn iout_pitch(&self, ma: &Placed, mh: &Placed) -> Result<Nm, String> {
        let (tx0, tx1) = Self::tap_span(ma, mh)?;
        let p = IOUT_PITCH.min(snap_down((tx1 - tx0) / self.branches as Nm / 2) * 2);
        if p < 2 * VSLOT {
            return Err("the branch taps do not fit along the mirror".into());
        }
        Ok(p)
    }

    /// x of each branch output's tap, symmetric about the mirror's centre.
    fn iout_taps(&self, ma: &Placed, mh: &Placed, mb: Rect) -> Result<Vec<Nm>, String> {
        let p = self.iout_pitch(ma, mh)?;
        let xc = snap_down((mb.x0 + mb.x1) / 2);
        let n = self.branches as Nm;
        Ok((1..=n).map(|b| xc + (2 * b - n - 1) * p / 2).collect())
    }
}

/// Side `k` (bottom, top, left, right) of `p`'s tie ring on `net`.
fn ring_side(p: &Placed, net: &str, k: usize) -> Result<Rect, String> {
    p.ring(net)
        .map(|r| r[k])
        .ok_or_else(|| format!("{}: no ring {net}", p.name()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Pin;

    #[test]
    fn no_two_nets_of_the_routing_touch() {
        let (l, wires) = RefBlock::default_cell().draw().unwrap();
        let bad = crate::blocks::route::too_close(&wires, Mn_b - 4);
        assert!(bad.is_empty(), "{:?}", &bad[..bad.len().min(3)]);
        // Every pin on the cell's edge or rails, every IOUT on the top edge.
        let bb = l.bbox().unwrap();
        for k in 1..=8 {
            let p: Vec<Pin> = l.pins_of(&format!("IOUT{k}"));
            assert_eq!(p.len(), 1);
            assert_eq!(p[0].rect.y1, bb.y1);
        }
    }

    #[test]
    fn branch_taps_are_symmetric_about_the_mirror_centre() {
        let b = RefBlock::default_cell();
        let (l, _) = b.draw().unwrap();
        let xs: Vec<Nm> = (1..=8)
            .map(|k| {
                let r = l.pins_of(&format!("IOUT{k}"))[0].rect;
                r.x0 + r.x1
            })
            .collect();
        for k in 0..4 {
            assert_eq!(xs[k] + xs[7 - k], xs[3] + xs[4]);
        }
    }
}
