//! pad33's floorplan and routing: column A (the primary diodes), the clamp beside it, the small
//! devices in columns with a trunk channel each, the cell bars and the PAD plate.

use super::{PadCell, PartSpec};
use crate::blocks::place::{column_down, first_fit_after, Anchor, Cells, Placed};
use crate::blocks::route::{cuts_for, Grow, Router, Side, Trunk, Wire, STRAP_W, TRUNK_PITCH};
use crate::geom::{Layout, Orient, Pin, Rect};
use crate::prim::draw::vias_up;
use crate::prim::Primitive;
use crate::tech::pulse::{Stress, KIT_2KV_I, KIT_2KV_VIA1};
use crate::tech::*;

/// Space between columns and between stacked devices: two rings' clearances with room for a
/// Metal3 strap between them.
pub(super) const GAP: Nm = 1_500;
/// Width of a column's trunk channel.
pub(super) const CHANNEL_W: Nm = TRUNK_NETS.len() as Nm * TRUNK_PITCH;

/// The nets of a trunk channel, left to right. NGATE last: its stacks are sized for the clamp
/// gate's feed (`gate_feed`) and grow along its trunk, where no other net's strap crosses.
const TRUNK_NETS: [&str; 7] = ["LGATE", "PAD", "TRIG", "CORE", "VDD", "VSS", "NGATE"];
/// Nets a Metal5 bus joins across channels (the rails join through the bars).
/// NGATE has none: every part on it stands in the first column (`small_columns`).
pub(super) const BUS_NETS: [&str; 4] = ["LGATE", "PAD", "TRIG", "CORE"];

/// The rail clamp's gate feed (NGATE from the driver to the clamp's gate stub) is sized for its
/// resistance, not for a current: the driver charges the clamp's ~7 pF gate within the TLP
/// pulse's 1 ns edge, and a feed of single 9 Ω cuts (ITF Via1..Via4) across three columns
/// measured 137 Ω on the extraction (about 1 ns of RC: the clamp's gate 1.6 V behind its driver
/// at the TLP peak). Every via level of the feed gets `GATE_FEED_CUTS` cuts (9 Ω / 6 = 1.5 Ω a
/// level: the clamp's stub sits 1.5 µm from the first column, as far as its land may grow),
/// written as the stress that asks that many Via1 cuts at the kit's rated load (`Stress::cuts`:
/// kit diodevdd_2kv, 72 Via1 for 1.33 A), so that the routing's own sizing
/// (`Router::stack_for`) draws them. Measured with it: 33 Ω.
const GATE_FEED_CUTS: u32 = 6;
/// Height of the feed's Metal5 strap from the clamp's gate stub to the first channel.
const GATE_FEED_W: Nm = 2_000;
fn gate_feed() -> Stress {
    let per_cut = KIT_2KV_I / KIT_2KV_VIA1 as f64;
    Stress::hbm_current(per_cut * GATE_FEED_CUTS as f64)
}

/// The pins of a part that the block connects: of several pins of one block net that overlap
/// (a diode's tie bar over its ring), only the one on the highest metal, so that no two via
/// stacks overlap.
fn one_pin_per_place(pins: &[Pin], conn: &[(&str, &str)]) -> Vec<Pin> {
    let net_of = |p: &Pin| conn.iter().find(|(q, _)| *q == p.net).map(|c| c.1);
    let mut sorted: Vec<&Pin> = pins.iter().filter(|p| net_of(p).is_some()).collect();
    sorted.sort_by_key(|p| std::cmp::Reverse(p.metal));
    let mut kept: Vec<Pin> = vec![];
    for p in sorted {
        let overlaps = kept.iter().any(|k| {
            net_of(k) == net_of(p)
                && k.rect.x0 < p.rect.x1
                && p.rect.x0 < k.rect.x1
                && k.rect.y0 < p.rect.y1
                && p.rect.y0 < k.rect.y1
        });
        if !overlaps {
            kept.push(p.clone());
        }
    }
    kept
}

impl PadCell {
    /// The rail clamp turned so that its drain bar is the cell's top (VDD) bar.
    fn clamp_part(&self, cells: &mut Cells) -> Placed {
        Placed::new(cells, &self.rail_clamp(), Orient::R90)
    }

    /// Space between the clamp's two bars (turned clamp), less a gap at each.
    pub(super) fn inner_height(&self) -> Nm {
        let c = self.clamp_part(&mut Cells::new());
        let (d, s) = (c.pin("D", Metal::M4), c.pin("S", Metal::M4));
        d.expect("clamp drain bar").rect.y0 - s.expect("clamp source bar").rect.y1 - 2 * GAP
    }

    /// Column A from the p diode's tie bar top to the n diode's bottom.
    pub(super) fn column_a_height(&self) -> Nm {
        let mut cells = Cells::new();
        let p = Placed::new(&mut cells, &self.primary_p(), Orient::MirrorY);
        let n = Placed::new(&mut cells, &self.primary_n(), Orient::R0);
        let tie = p.pin("K", Metal::M2).expect("p diode tie bar").rect.y1;
        tie - p.activ_box().y0 + self.spacing + n.bbox().height()
    }

    /// The small devices: every part but the primary diodes and the clamp.
    fn small_parts(&self) -> Vec<PartSpec> {
        self.parts()
            .into_iter()
            .filter(|(prefix, _, _)| !["P", "N", "C"].contains(prefix))
            .collect()
    }

    /// Height the small devices' columns have: between the bars, above the bus zone.
    pub(super) fn column_height(&self) -> Nm {
        self.inner_height() - GAP - BUS_NETS.len() as Nm * TRUNK_PITCH
    }

    /// The small devices in columns: those on the rail clamp's gate (driver, coupling
    /// capacitor) in the first column, beside the clamp's gate, so that its feed is a short
    /// strap and one trunk; the rest first-fit (`first_fit_after`).
    pub(super) fn small_columns(&self) -> Vec<Vec<PartSpec>> {
        let height = |p: &PartSpec| p.1.layout().bbox().unwrap().height();
        let (gate, rest): (Vec<PartSpec>, Vec<PartSpec>) = self
            .small_parts()
            .into_iter()
            .partition(|(_, _, conn)| conn.iter().any(|(_, net)| *net == "NGATE"));
        first_fit_after(gate, rest, height, self.column_height(), GAP)
    }

    /// The tallest small device (each must fit between the bars, above the bus zone).
    pub(super) fn tallest_small(&self) -> Nm {
        self.small_parts()
            .iter()
            .map(|(_, p, _)| p.layout().bbox().unwrap().height())
            .max()
            .unwrap_or(0)
    }

    /// Draws the cell: places the parts, routes them, and returns the layout with the routed
    /// wires (or the first pin a part lacks).
    pub(super) fn draw(&self) -> Result<(Layout, Vec<Wire>), String> {
        let mut cells = Cells::new();
        let pulse = Stress::hbm(self.hbm_v as f64);
        let pad_trunk = Stress::hbm_current(self.secondary_ma() as f64 * 1e-3);
        let idx = |net: &str| TRUNK_NETS.iter().position(|t| *t == net).unwrap();
        // Column A: p diode mirrored (ties on top), n diode below it at `spacing`: from the n
        // diode's outer NWell edge (its box) to the p diode's outer p+ ring.
        let p_part =
            Placed::new(&mut cells, &self.primary_p(), Orient::MirrorY).at(Anchor::TopLeft, 0, 0);
        let n_part = Placed::new(&mut cells, &self.primary_n(), Orient::R0).at(
            Anchor::TopLeft,
            0,
            p_part.activ_box().y0 - self.spacing,
        );
        let col_a = p_part.bbox().union(&n_part.bbox());
        // The clamp: its drain bar's top level with the p diode's tie bar top.
        let c_part = self.clamp_part(&mut cells);
        let d_bar = c_part.pin("D", Metal::M4)?.rect;
        let tie_p = p_part.pin("K", Metal::M2)?.rect;
        let c_y0 = tie_p.y1 - (d_bar.y1 - c_part.bbox().y0);
        let c_part = c_part.at(Anchor::BottomLeft, col_a.x1 + GAP, c_y0);
        let top_bar = c_part.pin("D", Metal::M4)?.rect;
        let bot_bar = c_part.pin("S", Metal::M4)?.rect;
        let mut rt = Router::new(Layout::new(&self.cell_name()));
        // Column C: the small devices in columns between the bars, each column with a channel
        // of trunks on its right that only its own devices' straps reach (so no strap crosses
        // a device or another column's strap); the signal nets' trunks of different channels are
        // joined by Metal5 buses in a zone above the bottom bar.
        let bus_y0 = bot_bar.y1 + GAP;
        debug_assert_eq!(
            (top_bar.y0 - GAP) - (bus_y0 + BUS_NETS.len() as Nm * TRUNK_PITCH + GAP),
            self.column_height()
        );
        let mut x = c_part.bbox().x1 + GAP;
        let mut channels: Vec<Vec<Trunk>> = vec![];
        for column in self.small_columns() {
            let placed: Vec<Placed> = column
                .iter()
                .map(|(_, prim, _)| Placed::new(&mut cells, prim.as_ref(), Orient::R0))
                .collect();
            let placed = column_down(placed, x, top_bar.y0 - GAP, GAP);
            let ch0 = placed.iter().map(|p| p.bbox().x1).max().unwrap() + GAP;
            let mut trunks: Vec<Trunk> = TRUNK_NETS
                .iter()
                .enumerate()
                .map(|(i, net)| Trunk::new(net, ch0 + i as Nm * TRUNK_PITCH))
                .collect();
            // The PAD trunk carries the secondary stage's pulse (PAD to CORE through the series
            // resistor): its stacks are sized for it, so none is a single via.
            trunks[idx("PAD")].stress = Some(pad_trunk);
            // The rail clamp's gate feed: its stacks sized for resistance (`gate_feed`).
            trunks[idx("NGATE")].stress = Some(gate_feed());
            // its parts stand at the column's top, next to the top bar: lands grow down
            trunks[idx("NGATE")].grow = Grow::Down;
            for (part, (_, _, conn)) in placed.iter().zip(&column) {
                part.draw(&mut rt.l);
                for pin in one_pin_per_place(part.pins(), conn) {
                    let net = conn.iter().find(|(p, _)| *p == pin.net).unwrap().1;
                    let k = TRUNK_NETS.iter().position(|t| *t == net).unwrap();
                    trunks[k].connect(&mut rt, &pin, Side::Right);
                }
            }
            x = ch0 + TRUNK_NETS.len() as Nm * TRUNK_PITCH + GAP;
            channels.push(trunks);
        }
        let x_end = x - GAP;
        for part in [&p_part, &n_part, &c_part] {
            part.draw(&mut rt.l);
        }
        // Clamp gate: up to Metal5 on its stub, across to the first channel's NGATE trunk.
        let g = c_part.pin("G", Metal::M2)?.rect;
        let first = &mut channels[0];
        let (gx0, gx1) = first[idx("NGATE")].x();
        rt.stack_for(
            "NGATE",
            Rect::new(g.x0, g.y1 - STRAP_W, g.x1, g.y1),
            (Metal::M2, Metal::M5),
            Some(gate_feed()),
            Grow::Right,
        );
        // Metal5 across the first column, GATE_FEED_W tall (down from the stub, away from the
        // top bar; from the stub's outer edge, since the clamp's meshed rail ends beside it).
        let strap = Rect::new(g.x1, g.y1 - GATE_FEED_W, gx1, g.y1);
        rt.put("NGATE", METAL5, strap);
        let t_land = rt.stack_for(
            "NGATE",
            Rect::new(gx0, strap.y0, gx1, strap.y1),
            (Metal::M4, Metal::M5),
            Some(gate_feed()),
            Grow::Down,
        );
        first[idx("NGATE")].reach(t_land.y0, t_land.y1);
        // Cell bars: Metal4 + Metal5 over the clamp's bars, across the whole cell; they carry
        // the clamp's pulse.
        let cell_top = Rect::new(0, top_bar.y0, x_end, top_bar.y1);
        let cell_bot = Rect::new(0, bot_bar.y0, x_end, bot_bar.y1);
        for (net, bar) in [("VDD", cell_top), ("VSS", cell_bot)] {
            rt.stack_for(net, bar, (Metal::M4, Metal::M5), Some(pulse), Grow::Right);
        }
        // Column A: p diode ties up into the VDD bar (to Metal4: the bar's own Via4 array
        // joins Metal5).
        let tie_top = Rect::new(tie_p.x0, tie_p.y0.max(cell_top.y0), tie_p.x1, tie_p.y1);
        rt.stack_for(
            "VDD",
            tie_top,
            (Metal::M2, Metal::M4),
            Some(pulse),
            Grow::Right,
        );
        // n diode ties down to the VSS bar: stack to Metal4 and a Metal4 strap.
        let tie_n = n_part.pin("A", Metal::M2)?.rect;
        rt.stack_for(
            "VSS",
            tie_n,
            (Metal::M2, Metal::M4),
            Some(pulse),
            Grow::Right,
        );
        rt.put(
            "VSS",
            METAL4,
            Rect::new(tie_n.x0, cell_bot.y0, tie_n.x1, tie_n.y1),
        );
        // PAD between the junction bars (Metal3), and up to a Metal5 plate: the PAD pin.
        let jp = p_part.pin("A", Metal::M2)?.rect;
        let jn = n_part.pin("K", Metal::M2)?.rect;
        let pad_bus = Rect::new(jp.x0.max(jn.x0), jn.y0, jp.x1.min(jn.x1), jp.y1);
        rt.stack_for("PAD", jp, (Metal::M2, Metal::M3), Some(pulse), Grow::Right);
        rt.stack_for("PAD", jn, (Metal::M2, Metal::M3), Some(pulse), Grow::Right);
        rt.put("PAD", METAL3, pad_bus);
        let between = Rect::new(pad_bus.x0, jn.y1, pad_bus.x1, jp.y0);
        let plate = if between.height() >= STRAP_W {
            between
        } else {
            pad_bus
        };
        let plate = rt.stack_for(
            "PAD",
            plate,
            (Metal::M3, Metal::M5),
            Some(pulse),
            Grow::Right,
        );
        rt.l.pin("PAD", Metal::M5, plate);
        // Metal5 from the plate to the first channel's PAD trunk (Via4 down onto it).
        let pad_trunk = &mut channels[0][idx("PAD")];
        let (tx0, tx1) = pad_trunk.x();
        let yc = (plate.y0 + plate.y1) / 2;
        let pad_strap = Rect::new(plate.x0, yc - STRAP_W / 2, tx1, yc + STRAP_W / 2);
        if self.clamp.strap_mesh {
            // The clamp's strap mesh holds Metal5 and TopMetal1 over its array: PAD crosses it
            // on TopMetal2, down to Metal5 on the plate and over the trunk.
            // A square land on each end that holds the pulse's TopVia1 and TopVia2 cuts.
            let mut h = TM2_a.max(pulse.width_nm(Metal::TM2));
            h += h % 10;
            let holds = |h: Nm| {
                let r = Rect::new(0, 0, h, h);
                [Metal::M5, Metal::TM1]
                    .iter()
                    .all(|&m| vias_up(r, m).len() as u32 >= cuts_for(pulse, m))
            };
            while !holds(h) {
                h += 2 * GRID;
            }
            let y0 = yc - h / 2;
            let ends = [plate.x0, tx0].map(|x| {
                let r = Rect::new(x, y0, x + h, y0 + h);
                rt.stack_for("PAD", r, (Metal::M5, Metal::TM2), Some(pulse), Grow::Right)
            });
            rt.put(
                "PAD",
                TOPMETAL2,
                Rect::new(ends[0].x0, y0, ends[1].x1, y0 + h),
            );
        } else {
            rt.put("PAD", METAL5, pad_strap);
        }
        let land = Rect::new(tx0, pad_strap.y0, tx1, pad_strap.y1);
        let land = rt.stack_for(
            "PAD",
            land,
            (Metal::M4, Metal::M5),
            pad_trunk.stress,
            Grow::Up,
        );
        pad_trunk.reach(land.y0, land.y1);
        // Outer rings of column A: the p diode's substrate ring (VSS) down a Metal3 strap in the
        // gap right of column A; the n diode's NWell ring (VDD) up a Metal4 strap on its left side.
        let pa = p_part.activ_box();
        let ring_w = self.primary.tap_w;
        let p_ring_right = Rect::new(pa.x1 - ring_w, pa.y0 + ring_w, pa.x1, pa.y1 - ring_w);
        let xs = col_a.x1 + (GAP - STRAP_W) / 2;
        let tap = Rect::new(
            p_ring_right.x0,
            p_ring_right.y0,
            p_ring_right.x1,
            p_ring_right.y0 + STRAP_W.max(ring_w),
        );
        rt.stack("VSS", tap, Metal::M1, Metal::M3);
        rt.put(
            "VSS",
            METAL3,
            Rect::new(tap.x0, tap.y0, xs + STRAP_W, tap.y1),
        );
        rt.put(
            "VSS",
            METAL3,
            Rect::new(xs, cell_bot.y0, xs + STRAP_W, tap.y1),
        );
        rt.stack(
            "VSS",
            Rect::new(xs, cell_bot.y0, xs + STRAP_W, cell_bot.y1),
            Metal::M3,
            Metal::M4,
        );
        let na = n_part.activ_box();
        let n_ring_left = Rect::new(
            na.x0,
            na.y1 - ring_w - STRAP_W,
            na.x0 + ring_w,
            na.y1 - ring_w,
        );
        rt.stack("VDD", n_ring_left, Metal::M1, Metal::M4);
        rt.put(
            "VDD",
            METAL4,
            Rect::new(n_ring_left.x0, n_ring_left.y0, n_ring_left.x1, cell_top.y1),
        );
        // Signal trunks of several channels: one Metal5 bus each in the zone above the bottom
        // bar, Via4 onto every trunk that carries the net.
        for (k, net) in BUS_NETS.iter().enumerate() {
            let used: Vec<usize> = (0..channels.len())
                .filter(|&c| channels[c][idx(net)].span.is_some())
                .collect();
            if used.len() < 2 {
                continue;
            }
            let y0 = bus_y0 + k as Nm * TRUNK_PITCH;
            let (a, b) = (used[0], used[used.len() - 1]);
            let bus = Rect::new(
                channels[a][idx(net)].x0,
                y0,
                channels[b][idx(net)].x().1,
                y0 + STRAP_W,
            );
            rt.put(net, METAL5, bus);
            for &c in &used {
                let t = &mut channels[c][idx(net)];
                let (t0, t1) = t.x();
                rt.stack(
                    net,
                    Rect::new(t0, y0, t1, y0 + STRAP_W),
                    Metal::M4,
                    Metal::M5,
                );
                t.reach(y0, y0 + STRAP_W);
            }
        }
        // Trunks: VDD up into the top bar, VSS down into the bottom bar, the rest over their
        // straps (unused trunks are not drawn).
        let mut core_pin = false;
        for t in channels.iter().flatten() {
            let reach = match t.net.as_str() {
                "VDD" => Some((cell_top.y0, cell_top.y1)),
                "VSS" => Some((cell_bot.y0, cell_bot.y1)),
                _ => None,
            };
            if t.span.is_none() {
                continue;
            }
            let r = t.finish(&mut rt, reach);
            if t.net == "CORE" && !core_pin {
                rt.l.pin("CORE", Metal::M4, r);
                core_pin = true;
            }
        }
        rt.l.pin("VDD", Metal::M5, cell_top);
        rt.l.pin("VSS", Metal::M5, cell_bot);
        Ok((rt.l, rt.wires))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn no_two_nets_of_the_routing_touch() {
        let (_, wires) = PadCell::default_cell().draw().unwrap();
        let bad = crate::blocks::route::too_close(&wires, Mn_b - 4);
        assert!(bad.is_empty(), "{:?}", &bad[..bad.len().min(3)]);
    }

    #[test]
    fn every_stack_on_the_pulse_path_holds_the_kit_rated_cuts() {
        let c = PadCell::default_cell();
        let (l, _) = c.draw().unwrap();
        let need = crate::blocks::route::cuts_for(c.stress(), Metal::M2);
        // The PAD plate carries the whole pulse from Metal5 down to the junction bars.
        let plate = l.pins_of("PAD")[0].rect;
        for via in [VIA3, VIA4] {
            let n = l.shapes_on(via).filter(|r| plate.contains(r)).count() as u32;
            assert!(n >= need, "{via:?}: {n} < {need}");
        }
    }
}
