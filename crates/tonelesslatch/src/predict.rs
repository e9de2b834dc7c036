use crate::circuit::{junctions, Arrangement};
use crate::design::{Comparator, Mos, MosModel};
use crate::limits::Corner;
use crate::tables::{Bias, Point, Tables};
use std::collections::BTreeMap;

pub const REFERENCE_A: f64 = 10e-6;
pub const CLOCK_HZ: f64 = 200e6;
pub const OUTPUT_LOAD_F: f64 = 20e-15;
pub const INPUT_V: f64 = 1e-3;
/// The benches' own common mode, where the rows held at one point run.
pub const BENCH_VCM: f64 = 0.9;
const BOLTZMANN: f64 = 1.380649e-23;
// the noise bench's integration window ends where P and Q have fallen this far
const INTEGRATION_SWING: f64 = 0.35;
// CLK-low steps over which the latch noise must settle before the edge
const HOLD_STEPS: usize = 20000;
// threshold of the latch pmos at |vgs| = |vds| = 0.9 V, where the regen bench reads it on a 0.84 um device
const THRESHOLD_BIAS: f64 = 0.9;
const STEPS: usize = 60;
const SMALL_V: f64 = 10e-6;
const NEAR: f64 = 0.02;
const FAR: f64 = 0.2;
const TRANSIENT_STEP: f64 = 0.2e-12;
const TRANSIENT_END: f64 = 2.5e-9;
// share of VDD between X and Y at which the latch counts as decided
const DECIDED: f64 = 0.9;

/// Node voltages of the latch at one step of the transient; `gate` is the mean of the latch
/// input pair's gates.
pub struct Nodes {
    pub t: f64,
    pub clk: f64,
    pub x: f64,
    pub y: f64,
    pub p: f64,
    pub q: f64,
    pub tail: f64,
    pub gate: f64,
}

/// The differential half circuit in X and P at one step of the path: conductances into X and P
/// per volt of X and P, and M5's transconductance.
struct Linear {
    a: [[f64; 2]; 2],
    gm_input: f64,
}

/// Slope of a device current in one of its voltages; one-sided where the lower step would cross
/// zero, because the tables hold no reverse bias.
fn slope(current: impl Fn(f64) -> Result<f64, String>, v: f64) -> Result<f64, String> {
    const STEP_V: f64 = 2e-3;
    if v - STEP_V <= 0.0 {
        Ok((current(v + STEP_V)? - current(v)?) / STEP_V)
    } else {
        Ok((current(v + STEP_V)? - current(v - STEP_V)?) / (2.0 * STEP_V))
    }
}

fn product(a: &[[f64; 2]; 2], b: &[[f64; 2]; 2]) -> [[f64; 2]; 2] {
    let mut out = [[0.0; 2]; 2];
    for i in 0..2 {
        for j in 0..2 {
            out[i][j] = a[i][0] * b[0][j] + a[i][1] * b[1][j];
        }
    }
    out
}

/// One step of dS/dt = J S + S J^T + Q.
pub fn spread_step(s: &mut [[f64; 2]; 2], j: &[[f64; 2]; 2], q: &[[f64; 2]; 2], dt: f64) {
    let js = product(j, s);
    let next = [
        [s[0][0] + dt * (2.0 * js[0][0] + q[0][0]), s[0][1] + dt * (js[0][1] + js[1][0] + q[0][1])],
        [0.0, s[1][1] + dt * (2.0 * js[1][1] + q[1][1])],
    ];
    *s = [[next[0][0], next[0][1]], [next[0][1], next[1][1]]];
}

/// Noise sources of the latch, per side, in the order of `LATCH_SOURCES`.
pub const LATCH_SOURCES: [&str; 3] = ["latch input pair M5", "cross nmos M8", "cross pmos M10"];

/// The preamp's share of the input-referred noise, in SI units.
#[derive(Clone, Debug, Default)]
pub struct PreampNoise {
    pub gamma: f64,
    pub r_out: f64,
    pub c_out: f64,
    pub value: f64,
}

/// The latch's share of the input-referred noise and what it is made of, in SI units.
#[derive(Clone, Debug, Default)]
pub struct LatchNoise {
    /// variance at the input from each source
    pub shares: [f64; 3],
    /// one-sided current noise density of each source, per side
    pub densities: [f64; 3],
    pub gamma: [f64; 3],
    /// M5's gm averaged over the integration window, and the window
    pub gm_input: f64,
    pub window: f64,
    /// X - Y per volt of input where the run is read, and the read time
    pub gain: f64,
    pub read: f64,
}

#[derive(Clone, Debug, Default)]
struct Trace {
    t_pre: Option<f64>,
    near: Option<f64>,
    far: Option<f64>,
    delay: Option<f64>,
    rising: f64,
    /// charge drawn from VDD by the latch pmos and the output inverters, and the node voltages
    /// where the run ends
    supply_charge: f64,
    end: [f64; 5],
    tail_start: f64,
}

/// The regen and power benches drive CLK from an inverter whose pmos is four fingers of
/// pfet_01v8 at 2/0.15 um; it is read from the table's 0.84 um finger, scaled by width.
const CLOCK_DRIVER_UM: f64 = 8.0;

struct Clock {
    driver: Mos,
    scale: f64,
    load: f64,
    crossing: f64,
}

impl Clock {
    /// dV/dt of CLK at `clk`, with the driver's gate held at ground.
    fn pull(&self, cell: &Cell, clk: f64) -> Result<f64, String> {
        let vdd = cell.corner.vdd;
        Ok(cell.drive(&self.driver, vdd, vdd - clk, 0.0)? * self.scale / self.load)
    }
}

/// Inverse of a small matrix by Gauss-Jordan elimination with partial pivoting.
pub fn invert<const N: usize>(mut a: [[f64; N]; N]) -> Result<[[f64; N]; N], String> {
    let mut out = [[0.0; N]; N];
    for (i, row) in out.iter_mut().enumerate() {
        row[i] = 1.0;
    }
    for column in 0..N {
        let pivot = (column..N).max_by(|&i, &j| a[i][column].abs().partial_cmp(&a[j][column].abs()).unwrap()).unwrap();
        if a[pivot][column].abs() < 1e-30 {
            return Err("the capacitance matrix of the latch is singular".to_string());
        }
        a.swap(column, pivot);
        out.swap(column, pivot);
        let scale = a[column][column];
        for k in 0..N {
            a[column][k] /= scale;
            out[column][k] /= scale;
        }
        for i in 0..N {
            if i != column {
                let factor = a[i][column];
                for k in 0..N {
                    a[i][k] -= factor * a[column][k];
                    out[i][k] -= factor * out[column][k];
                }
            }
        }
    }
    Ok(out)
}

/// The differential half circuit of the latch in X and P about the metastable point, in SI units.
#[derive(Clone, Copy, Debug, Default)]
pub struct HalfCircuit {
    pub gm_n: f64,
    pub gm_p: f64,
    pub gds_n: f64,
    pub gds_p: f64,
    pub gmb_n: f64,
    pub gds_input: f64,
    pub c_x: f64,
    pub c_p: f64,
    pub c_coupling: f64,
}

impl HalfCircuit {
    /// The growth rate of X - Y: the larger root of det(A - sC) = 0, where A holds the
    /// conductances of M8, M10 and M5 and C the capacitances of X and P and the gate-source
    /// capacitance of M9 between them. With P held, it is (gm8 + gm10 - gds8 - gds10) / C_X.
    pub fn rate(&self) -> Result<f64, String> {
        let a = [
            [self.gm_n + self.gm_p - self.gds_n - self.gds_p, self.gm_n + self.gds_n + self.gmb_n],
            [self.gds_n - self.gm_n, -(self.gm_n + self.gds_n + self.gmb_n + self.gds_input)],
        ];
        let c = [[self.c_x, self.c_coupling], [self.c_coupling, self.c_p]];
        let quadratic = c[0][0] * c[1][1] - c[0][1] * c[1][0];
        let linear = -(a[0][0] * c[1][1] + a[1][1] * c[0][0] - a[0][1] * c[1][0] - a[1][0] * c[0][1]);
        let constant = a[0][0] * a[1][1] - a[0][1] * a[1][0];
        let discriminant = linear * linear - 4.0 * quadratic * constant;
        if !(quadratic > 0.0) || discriminant < 0.0 {
            return Err("the latch has no real growth rate at its metastable point".to_string());
        }
        let rate = (-linear + discriminant.sqrt()) / (2.0 * quadratic);
        if !(rate > 0.0) {
            return Err("the latch does not regenerate at its metastable point".to_string());
        }
        Ok(rate)
    }
}

/// Wiring capacitance of the drawn nets, in farads, with the x-y coupling apart.
#[derive(Clone, Debug, Default)]
pub struct Wiring {
    pub nets: BTreeMap<String, f64>,
    pub xy: f64,
}

impl Wiring {
    /// From the layout estimate in fF.
    pub fn from_ff(nets: &BTreeMap<String, f64>, xy_ff: f64) -> Wiring {
        Wiring { nets: nets.iter().map(|(n, c)| (n.clone(), c * 1e-15)).collect(), xy: xy_ff * 1e-15 }
    }

    fn net(&self, name: &str) -> Result<f64, String> {
        match self.nets.get(name) {
            Some(value) if value.is_finite() && *value >= 0.0 => Ok(*value),
            Some(value) => Err(format!("the wiring of net {} reads {}", name, value)),
            None => Err(format!("the wiring estimate has no net {}", name)),
        }
    }
}

/// The parts of C and gm that set tau_reg at the metastable point, per side, in SI units.
#[derive(Clone, Debug, Default)]
pub struct Regeneration {
    pub v_x: f64,
    pub v_p: f64,
    pub v_tail: f64,
    pub current: f64,
    pub half: HalfCircuit,
    /// X: drains of M8, M10 and M12, gates of M9, M11, M16 and M17, the X-Y capacitances once
    /// more because X and Y move apart, and the wiring
    pub c_drains: f64,
    pub c_gates: f64,
    pub c_cross: f64,
    pub c_inverter: f64,
    pub c_wiring: f64,
    /// X to ground, X to Y, and the tail and output nodes, for the transient
    pub c_ground: f64,
    pub c_xy: f64,
    pub c_tail: f64,
    pub c_output: f64,
    pub tau_simple: f64,
    pub tau: f64,
}

impl Regeneration {
    /// Charge at X, Y, P and Q for a unit step of each, in that order.
    fn capacitance(&self) -> [[f64; 4]; 4] {
        let h = &self.half;
        [
            [self.c_ground + self.c_xy + h.c_coupling, -self.c_xy, 0.0, -h.c_coupling],
            [-self.c_xy, self.c_ground + self.c_xy + h.c_coupling, -h.c_coupling, 0.0],
            [0.0, -h.c_coupling, h.c_p, 0.0],
            [-h.c_coupling, 0.0, 0.0, h.c_p],
        ]
    }
}

#[derive(Clone, Debug, Default)]
pub struct Prediction {
    pub corner: String,
    pub vcm: f64,
    pub loads: Loads,
    pub vdd: f64,
    pub tail_current: f64,
    pub v_out: f64,
    pub v_tail: f64,
    pub gm_input: f64,
    pub load: f64,
    pub a1: f64,
    /// M3's drain voltage above its saturation voltage
    pub tail_headroom: f64,
    pub v_trip: f64,
    pub regeneration: Regeneration,
    pub vtp: f64,
    pub t_pre: f64,
    pub tau_fit: f64,
    pub a_tot: f64,
    pub delay: f64,
    pub current: f64,
    pub offset: f64,
    pub noise: f64,
    pub preamp_noise: PreampNoise,
    pub latch_noise: LatchNoise,
}

/// Root of a function that falls from positive to negative over [low, high].
fn falling_root(mut low: f64, mut high: f64, what: &str, f: impl Fn(f64) -> Result<f64, String>) -> Result<f64, String> {
    let (at_low, at_high) = (f(low)?, f(high)?);
    if !(at_low > 0.0 && at_high < 0.0) {
        return Err(format!("{} has no solution between {:.3} and {:.3} V ({:.3e} and {:.3e})", what, low, high, at_low, at_high));
    }
    for _ in 0..STEPS {
        let middle = 0.5 * (low + high);
        if f(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

fn bias(vgs: f64, vds: f64, vsb: f64) -> Bias {
    Bias { vgs, vds, vsb }
}

struct Cell<'a> {
    design: &'a Comparator,
    tables: &'a Tables,
    corner: &'a Corner,
    wiring: &'a Wiring,
    loads: Loads,
}

impl Cell<'_> {
    fn at(&self, mos: &Mos, b: Bias) -> Result<Point, String> {
        self.tables.device(mos, &self.corner.name, b)
    }

    fn tail_copy(&self) -> Mos {
        let mut tail = self.design.preamp.bias;
        tail.fingers = self.design.preamp.tail_copies;
        tail
    }

    /// Drain junction of a device at its own bias, from the areas the layout draws.
    /// The kit takes the gate edge off the drawn perimeter and gives it a capacitance of its own.
    fn drain_junction(&self, mos: &Mos, point: &Point) -> f64 {
        self.drain_junction_as(mos, Arrangement::Plain, point)
    }

    fn drain_junction_as(&self, mos: &Mos, arrangement: Arrangement, point: &Point) -> f64 {
        let [ad, pd, _, _] = junctions(mos, arrangement);
        mos.fingers as f64 * (ad * point.cj_area + (pd - mos.w).max(0.0) * point.cj_perimeter + mos.w * point.cj_gate_edge)
    }

    fn source_junction(&self, mos: &Mos, arrangement: Arrangement, point: &Point) -> f64 {
        let [_, _, area, perimeter] = junctions(mos, arrangement);
        mos.fingers as f64 * (area * point.cj_area + (perimeter - mos.w).max(0.0) * point.cj_perimeter + mos.w * point.cj_gate_edge)
    }

    fn bias_gate(&self) -> Result<f64, String> {
        let unit = self.design.preamp.bias;
        falling_root(0.2, 1.9, "the bias diode M4 at 10 uA", |v| Ok(REFERENCE_A - self.at(&unit, bias(v, v, 0.0))?.id))
    }

    /// Preamp at one input common mode: tail node, output common mode, A1.
    fn preamp(&self, vcm: f64, p: &mut Prediction) -> Result<(), String> {
        let vdd = self.corner.vdd;
        let gate = self.bias_gate()?;
        let tail = self.tail_copy();
        let pair = self.design.preamp.input_pair;
        let load = match self.loads {
            Loads::Simulator => self.tables.resistance(&self.design.preamp.load, self.corner)?,
            Loads::Formula => self.tables.formula_resistance(&self.design.preamp.load, self.corner)?,
        };

        let branch = |v_tail: f64| -> Result<f64, String> {
            falling_root(0.0, (vdd - v_tail) / load * 0.999, "the preamp branch current", |current| {
                let v_out = vdd - current * load;
                Ok(self.at(&pair, bias(vcm - v_tail, v_out - v_tail, v_tail))?.id - current)
            })
        };
        let v_tail = falling_root(0.005, (vcm - 0.15).min(0.65), "the preamp tail node", |v| {
            Ok(2.0 * branch(v)? - self.at(&tail, bias(gate, v, 0.0))?.id)
        })?;
        let current = branch(v_tail)?;
        let v_out = vdd - current * load;
        let input = self.at(&pair, bias(vcm - v_tail, v_out - v_tail, v_tail))?;

        p.v_tail = v_tail;
        p.tail_current = 2.0 * current;
        p.v_out = v_out;
        p.gm_input = input.gm;
        p.load = load;
        p.a1 = input.gm / (1.0 / load + input.gds);
        let threshold = self.at(&tail, bias(gate, v_tail, 0.0))?.vth;
        p.tail_headroom = v_tail - (gate - threshold);
        Ok(())
    }

    /// The latch held at its metastable point with CLK high: the dc state in which X = Y and
    /// P = Q, and the growth rate of X - Y about it.
    fn regeneration(&self, v_in: f64) -> Result<Regeneration, String> {
        let vdd = self.corner.vdd;
        let latch = &self.design.latch;
        let half = |v_tail: f64| -> Result<f64, String> { Ok(0.5 * self.at(&latch.tail, bias(vdd, v_tail, 0.0))?.id) };
        // a current beyond what M5 or M10 can carry leaves P at VDD or X at ground
        let node_p = |v_tail: f64, current: f64| -> Result<f64, String> {
            let carried = |v: f64| -> Result<f64, String> { Ok(self.at(&latch.input_pair, bias(v_in - v_tail, v - v_tail, v_tail))?.id) };
            if carried(vdd)? <= current {
                return Ok(vdd);
            }
            falling_root(v_tail, vdd, "node P", |v| Ok(current - carried(v)?))
        };
        let node_x = |current: f64| -> Result<f64, String> {
            let carried = |v: f64| -> Result<f64, String> { Ok(self.at(&latch.pmos_pair, bias(vdd - v, vdd - v, 0.0))?.id) };
            if carried(0.0)? <= current {
                return Ok(0.0);
            }
            falling_root(0.0, vdd, "node X", |v| Ok(carried(v)? - current))
        };
        let residual = |v_tail: f64| -> Result<f64, String> {
            let current = half(v_tail)?;
            let v_p = node_p(v_tail, current)?;
            let v_x = node_x(current)?;
            if v_x <= v_p {
                return Ok(-current);
            }
            // on the way to the root P can sit above the table's highest vsb
            Ok(self.drive(&latch.nmos_pair, v_x - v_p, v_x - v_p, v_p)? - current)
        };
        let v_tail = falling_root(0.001, (v_in - 0.2).min(0.3), "the latch tail node", residual)?;
        let current = half(v_tail)?;
        let v_p = node_p(v_tail, current)?;
        let v_x = node_x(current)?;

        let n = self.at(&latch.nmos_pair, bias(v_x - v_p, v_x - v_p, v_p))?;
        let pm = self.at(&latch.pmos_pair, bias(vdd - v_x, vdd - v_x, 0.0))?;
        let input = self.at(&latch.input_pair, bias(v_in - v_tail, v_p - v_tail, v_tail))?;
        let reset_x = self.at(&latch.reset, bias(0.0, vdd - v_x, 0.0))?;
        let reset_p = self.at(&latch.reset, bias(0.0, vdd - v_p, 0.0))?;

        // output inverter at X: its gate capacitance, with the Miller part of cgd at the gain
        // the inverter reaches within one time constant
        let outputs = &self.design.outputs;
        let v_o = falling_root(0.0, vdd, "the output inverter", |v| {
            Ok(self.at(&outputs.pmos, bias(vdd - v_x, vdd - v, 0.0))?.id - self.at(&outputs.nmos, bias(v_x, v, 0.0))?.id)
        })?;
        let inv_n = self.at(&outputs.nmos, bias(v_x, v_o.max(0.0), 0.0))?;
        let inv_p = self.at(&outputs.pmos, bias(vdd - v_x, (vdd - v_o).max(0.0), 0.0))?;
        let c_output = OUTPUT_LOAD_F + inv_n.cdd + self.drain_junction(&outputs.nmos, &inv_n) + inv_p.cdd
            + self.drain_junction(&outputs.pmos, &inv_p) + self.wiring.net("OUTP")?;

        let c_drains = n.cdd + self.drain_junction(&latch.nmos_pair, &n) + pm.cdd + self.drain_junction(&latch.pmos_pair, &pm)
            + reset_x.cdd + self.drain_junction(&latch.reset, &reset_x);
        let c_gates = n.cgg + pm.cgg;
        // charge at X that Y moves: drains of M8, M10 through their gates, gates of M9, M11 through their drains
        let c_cross = n.cdg + pm.cdg + n.cgd + pm.cgd;
        let c_wiring = self.wiring.net("x")? + self.wiring.xy;
        // a source junction is read where the table's drain junction sits at the source's voltage
        let source_of = |mos: &Mos, vgs: f64, v: f64| self.at(mos, bias(vgs, v.min(0.05), (v - 0.05).max(0.0)));
        let n_source = source_of(&latch.nmos_pair, v_x - v_p, v_p)?;
        let input_source = source_of(&latch.input_pair, v_in - v_tail, v_tail)?;
        let c_p = n.cgs + input.cdd + self.drain_junction_as(&latch.input_pair, Arrangement::Interleaved, &input) + self.source_junction(&latch.nmos_pair, Arrangement::Plain, &n_source)
            + reset_p.cdd + self.drain_junction(&latch.reset, &reset_p) + self.wiring.net("p")?;
        let c_coupling = n.cgs;

        let half = HalfCircuit { gm_n: n.gm, gm_p: pm.gm, gds_n: n.gds, gds_p: pm.gds, gmb_n: n.gmb, gds_input: input.gds, c_x: 0.0, c_p, c_coupling };
        let growth = |c_x: f64| HalfCircuit { c_x, ..half }.rate();
        let mut c_inverter = inv_n.cgg + inv_p.cgg;
        let mut tau = 1.0 / growth(c_drains + c_gates + c_cross + c_inverter + c_wiring)?;
        for _ in 0..4 {
            let gain = (inv_n.gm + inv_p.gm) / (inv_n.gds + inv_p.gds + c_output / tau);
            c_inverter = inv_n.cgg + inv_p.cgg + gain * (inv_n.cgd + inv_p.cgd);
            tau = 1.0 / growth(c_drains + c_gates + c_cross + c_inverter + c_wiring)?;
        }
        let c_x = c_drains + c_gates + c_cross + c_inverter + c_wiring;
        let c_xy = c_cross + self.wiring.xy;
        let clocked = self.at(&latch.tail, bias(vdd, v_tail, 0.0))?;
        let c_tail = self.wiring.net("ltail")? + clocked.cdd + self.drain_junction(&latch.tail, &clocked)
            + 2.0 * (input.cgs + self.source_junction(&latch.input_pair, Arrangement::Interleaved, &input_source));

        Ok(Regeneration {
            v_x,
            v_p,
            v_tail,
            current,
            half: HalfCircuit { c_x, ..half },
            c_drains,
            c_gates,
            c_cross,
            c_inverter,
            c_wiring,
            c_ground: c_x - 2.0 * c_xy - c_coupling,
            c_xy,
            c_tail,
            c_output,
            tau_simple: c_x / (n.gm + pm.gm - n.gds - pm.gds),
            tau,
        })
    }

    /// Input voltage at which the output inverter's devices carry equal current.
    fn trip(&self) -> Result<f64, String> {
        let vdd = self.corner.vdd;
        let outputs = &self.design.outputs;
        falling_root(0.05, vdd - 0.05, "the output inverter trip point", |v| {
            Ok(self.at(&outputs.pmos, bias(vdd - v, vdd - v, 0.0))?.id - self.at(&outputs.nmos, bias(v, v, 0.0))?.id)
        })
    }

    /// A device read from its table where its source may lie above the table's highest vsb:
    /// there the gate drive is cut by the extra threshold that a square-root body effect through
    /// the table's own vsb steps gives. No current flows without a forward drain voltage.
    fn drive(&self, mos: &Mos, vgs: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        if vds <= 0.0 || vgs < -0.05 {
            return Ok(0.0);
        }
        // a node coupled beyond a rail is read at the rail
        let vds = vds.min(self.corner.vdd);
        let vgs = vgs.min(self.corner.vdd);
        let top = self.tables.top_vsb(mos, &self.corner.name)?;
        if vsb <= top {
            return Ok(self.at(mos, bias(vgs, vds, vsb.max(0.0)))?.id);
        }
        let threshold = |v: f64| -> Result<f64, String> { Ok(self.at(mos, bias(0.5, 0.3, v))?.vth) };
        let phi: f64 = 0.8;
        let body = (threshold(top)? - threshold(0.0)?) / ((phi + top).sqrt() - phi.sqrt());
        let shift = body * ((phi + vsb).sqrt() - (phi + top).sqrt());
        if vgs - shift < -0.05 {
            return Ok(0.0);
        }
        Ok(self.at(mos, bias(vgs - shift, vds, top))?.id)
    }

    /// The CLK pin's load (gate charge of M7 and the resets over VDD, and the wiring) on the
    /// bench's driver, and the time it takes to pull CLK from ground to VDD / 2.
    fn clock(&self) -> Result<Clock, String> {
        let vdd = self.corner.vdd;
        let latch = &self.design.latch;
        let driver = Mos { model: MosModel::Pfet, w: 0.84, l: 0.15, fingers: 1 };
        let gate_charge = |mos: &Mos| -> Result<f64, String> {
            let at = |v: f64| -> Result<f64, String> { Ok(self.at(mos, bias(v, vdd / 2.0, 0.0))?.cgg) };
            Ok(vdd * (at(0.0)? + 4.0 * at(vdd / 2.0)? + at(vdd)?) / 6.0)
        };
        let load = (gate_charge(&latch.tail)? + 4.0 * gate_charge(&latch.reset)?) / vdd + self.wiring.net("CLK")?;
        let mut clock = Clock { driver, scale: CLOCK_DRIVER_UM / 0.84, load, crossing: 0.0 };
        let mut clk = 0.0;
        while clk < vdd / 2.0 {
            clk += clock.pull(self, clk)? * TRANSIENT_STEP;
            clock.crossing += TRANSIENT_STEP;
            if clock.crossing > TRANSIENT_END {
                return Err("the bench's driver does not pull CLK to VDD / 2".to_string());
            }
        }
        Ok(clock)
    }

    /// The latch and its output inverters from CLK rising at t = 0, on the currents of the
    /// tables and the capacitances of the metastable point, for one differential input.
    fn transient(&self, p: &Prediction, input: f64, whole_phase: bool) -> Result<Trace, String> {
        self.observed_transient(p, input, whole_phase, &mut |_| Ok(false))
    }

    /// As `transient`, with `observe` called on the nodes after every step; it ends the run by
    /// returning true.
    fn observed_transient(
        &self,
        p: &Prediction,
        input: f64,
        whole_phase: bool,
        observe: &mut dyn FnMut(&Nodes) -> Result<bool, String>,
    ) -> Result<Trace, String> {
        let vdd = self.corner.vdd;
        let latch = &self.design.latch;
        let outputs = &self.design.outputs;
        let r = &p.regeneration;
        let c = r.capacitance();
        let inverse = invert(c)?;
        let gate_p = p.v_out + p.a1 * input / 2.0;
        let gate_n = p.v_out - p.a1 * input / 2.0;

        // while CLK is low the tail node floats up until the input pair's leakage meets M7's
        let mut tail: f64 = falling_root(0.0, p.v_out, "the latch tail node with CLK low", |v| {
            Ok(self.drive(&latch.input_pair, gate_p - v, vdd - v, v)? + self.drive(&latch.input_pair, gate_n - v, vdd - v, v)?
                - self.drive(&latch.tail, 0.0, v, 0.0)?)
        })?;
        let (mut x, mut y, mut node_p, mut node_q) = (vdd, vdd, vdd, vdd);
        let (mut out_p, mut out_n) = (0.0, 0.0);
        let mut trace = Trace { tail_start: tail, ..Default::default() };
        // the whole-phase run covers half a period from the start of the CLK edge
        let end = if whole_phase { 0.5 / CLOCK_HZ } else { TRANSIENT_END };

        // CLK rises from ground on the bench's driver and t = 0 where it crosses VDD / 2
        let clock = self.clock()?;
        let end = if whole_phase { end - clock.crossing } else { end };
        let mut clk = 0.0;
        let mut t = -clock.crossing;
        while t < end {
            let drive_clock = clock.pull(self, clk)?;
            let i5 = self.drive(&latch.input_pair, gate_p - tail, node_p - tail, tail)?;
            let i6 = self.drive(&latch.input_pair, gate_n - tail, node_q - tail, tail)?;
            let i7 = self.drive(&latch.tail, clk, tail, 0.0)?;
            let reset = |node: f64| self.drive(&latch.reset, vdd - clk, vdd - node, 0.0);
            let (r_x, r_y, r_p, r_q) = (reset(x)?, reset(y)?, reset(node_p)?, reset(node_q)?);
            let i8 = self.drive(&latch.nmos_pair, y - node_p, x - node_p, node_p)?;
            let i9 = self.drive(&latch.nmos_pair, x - node_q, y - node_q, node_q)?;
            let i10 = self.drive(&latch.pmos_pair, vdd - y, vdd - x, 0.0)?;
            let i11 = self.drive(&latch.pmos_pair, vdd - x, vdd - y, 0.0)?;
            let pull_p = self.drive(&outputs.pmos, vdd - x, vdd - out_p, 0.0)?;
            let pull_n = self.drive(&outputs.pmos, vdd - y, vdd - out_n, 0.0)?;
            let rise_p = pull_p - self.drive(&outputs.nmos, x, out_p, 0.0)?;
            let rise_n = pull_n - self.drive(&outputs.nmos, y, out_n, 0.0)?;
            trace.supply_charge += (i10 + i11 + r_x + r_y + r_p + r_q + pull_p + pull_n) * TRANSIENT_STEP;

            let into = [i10 + r_x - i8, i11 + r_y - i9, i8 + r_p - i5, i9 + r_q - i6];
            let slope: Vec<f64> = inverse.iter().map(|row| row.iter().zip(&into).map(|(a, b)| a * b).sum()).collect();
            x += slope[0] * TRANSIENT_STEP;
            y += slope[1] * TRANSIENT_STEP;
            node_p += slope[2] * TRANSIENT_STEP;
            node_q += slope[3] * TRANSIENT_STEP;
            tail += (i5 + i6 - i7) / r.c_tail * TRANSIENT_STEP;
            out_p += rise_p / r.c_output * TRANSIENT_STEP;
            out_n += rise_n / r.c_output * TRANSIENT_STEP;
            clk += drive_clock * TRANSIENT_STEP;
            t += TRANSIENT_STEP;
            if observe(&Nodes { t, clk, x, y, p: node_p, q: node_q, tail, gate: 0.5 * (gate_p + gate_n) })? {
                break;
            }
            if t <= 0.0 {
                continue;
            }

            let split = (x - y).abs();
            if trace.t_pre.is_none() && x.max(y) <= vdd - p.vtp {
                trace.t_pre = Some(t);
            }
            if trace.near.is_none() && split >= NEAR {
                trace.near = Some(t);
            }
            if trace.far.is_none() && split >= FAR {
                trace.far = Some(t);
            }
            // as the bench reads it: from when one output stays above VDD / 2 and the other below
            let level = vdd / 2.0;
            let side = if out_p > level && out_n < level {
                1.0
            } else if out_n > level && out_p < level {
                -1.0
            } else {
                0.0
            };
            if side == 0.0 || side != trace.rising {
                trace.delay = if side == 0.0 { None } else { Some(t) };
                trace.rising = side;
            }
            if !whole_phase && trace.delay.is_some() && trace.far.is_some() && split >= DECIDED * vdd {
                break;
            }
        }
        trace.end = [x, y, node_p, node_q, tail];
        Ok(trace)
    }

    /// T_pre, A_tot and the fitted growth from 10 uV as the regen bench reads them; the time at
    /// which X and Y part by FAR, where the noise is read.
    fn small_input(&self, p: &mut Prediction) -> Result<f64, String> {
        let latch = &self.design.latch;
        p.vtp = self.at(&latch.pmos_pair, bias(THRESHOLD_BIAS, THRESHOLD_BIAS, 0.0))?.vth;
        let small = self.transient(p, SMALL_V, false)?;
        let (Some(t_pre), Some(near), Some(far)) = (small.t_pre, small.near, small.far) else {
            return Err(format!("the latch does not part X and Y by {} V from {} V within the phase", FAR, SMALL_V));
        };
        let tau = (far - near) / (FAR / NEAR).ln();
        p.t_pre = t_pre;
        p.tau_fit = tau;
        p.a_tot = NEAR * ((t_pre - near) / tau).exp() / SMALL_V;
        Ok(far)
    }

    /// The delay at 1 mV.
    fn delay(&self, p: &mut Prediction) -> Result<(), String> {
        let decided = self.transient(p, INPUT_V, false)?;
        match (decided.delay, decided.rising) {
            (Some(delay), sign) if sign > 0.0 => p.delay = delay,
            (Some(_), _) => return Err("a positive input raises OUTN".to_string()),
            (None, _) => return Err("no output rises to VDD / 2 within the phase".to_string()),
        }
        Ok(())
    }

    /// Average supply current at 200 MS/s with 1 mV of input: the reference and the preamp
    /// tail, the charge that the latch pmos and the output inverters draw over a whole high phase
    /// of the transient (decision, crossover and hold leakage), the charge that the reset returns
    /// to X, Y, P, Q and the latch tail, the CLK pin charge, and the leakage in reset.
    fn current(&self, p: &mut Prediction) -> Result<(), String> {
        let vdd = self.corner.vdd;
        let outputs = &self.design.outputs;
        let r = &p.regeneration;
        let high = self.transient(p, INPUT_V, true)?;

        let c = r.capacitance();
        let rise: Vec<f64> = high.end[..4].iter().map(|v| vdd - v).collect();
        let restored: f64 = c.iter().map(|row| row.iter().zip(&rise).map(|(a, b)| a * b).sum::<f64>()).sum();
        let restored = restored + r.c_tail * (high.tail_start - high.end[4]).max(0.0);

        let clock = self.clock()?.load * vdd;

        let off = |mos: &Mos| -> Result<f64, String> { Ok(self.at(mos, bias(0.0, vdd, 0.0))?.id) };
        let reset_leakage = 2.0 * off(&outputs.pmos)?;

        p.current = REFERENCE_A + p.tail_current + CLOCK_HZ * (high.supply_charge + restored + clock) + 0.5 * reset_leakage;
        Ok(())
    }

    /// Offset sigma from the table's mismatch: the input pair and loads, and the latch pairs
    /// divided by A1; the cross-coupled pairs are referred to M5 by their gm at balance.
    fn offset(&self, p: &mut Prediction) -> Result<(), String> {
        let spread = |mos: &Mos, gm_id: f64| -> Result<f64, String> {
            let (vt, beta) = self.tables.mismatch(mos)?;
            Ok(vt * vt + (beta / gm_id).powi(2))
        };
        let pre = &self.design.preamp;
        let latch = &self.design.latch;
        let gm_id_input = p.gm_input / (p.tail_current / 2.0);
        let load = self.tables.resistor_mismatch(&pre.load)? / gm_id_input;
        let preamp = 2.0 * spread(&pre.input_pair, gm_id_input)? + 2.0 * load * load;

        let vdd = self.corner.vdd;
        let v_tail = p.regeneration.v_tail;
        let input = self.at(&latch.input_pair, bias(p.v_out - v_tail, vdd - v_tail, v_tail))?;
        let r = &p.regeneration;
        let gm5 = input.gm;
        let latch_part = 2.0 * spread(&latch.input_pair, input.gm / input.id)?
            + 2.0 * (r.half.gm_n / gm5).powi(2) * spread(&latch.nmos_pair, r.half.gm_n / r.current)?
            + 2.0 * (r.half.gm_p / gm5).powi(2) * spread(&latch.pmos_pair, r.half.gm_p / r.current)?;
        p.offset = (preamp + latch_part / (p.a1 * p.a1)).sqrt();
        Ok(())
    }

    /// Thermal noise factor of a device at its bias.
    fn gamma(&self, mos: &Mos, b: Bias) -> Result<f64, String> {
        self.tables.gamma(mos, &self.corner.name, b)
    }

    /// The latch at one step of a symmetric path, linearised for the difference of its halves.
    fn linearise(&self, n: &Nodes) -> Result<Linear, String> {
        let vdd = self.corner.vdd;
        let latch = &self.design.latch;
        let m10_gate = slope(|v| self.drive(&latch.pmos_pair, v, vdd - n.x, 0.0), vdd - n.y)?;
        let m10_drain = slope(|v| self.drive(&latch.pmos_pair, vdd - n.y, v, 0.0), vdd - n.x)?;
        let (vgs8, vds8) = (n.y - n.p, n.x - n.p);
        let m8_gate = slope(|v| self.drive(&latch.nmos_pair, v, vds8, n.p), vgs8)?;
        let m8_drain = slope(|v| self.drive(&latch.nmos_pair, vgs8, v, n.p), vds8)?;
        let m8_body = slope(|v| self.drive(&latch.nmos_pair, vgs8, vds8, v), n.p)?;
        let (vgs5, vds5) = (n.gate - n.tail, n.p - n.tail);
        let m5_gate = slope(|v| self.drive(&latch.input_pair, v, vds5, n.tail), vgs5)?;
        let m5_drain = slope(|v| self.drive(&latch.input_pair, vgs5, v, n.tail), vds5)?;
        let reset = |node: f64| slope(|v| self.drive(&latch.reset, vdd - n.clk, v, 0.0), vdd - node);
        let (reset_x, reset_p) = (reset(n.x)?, reset(n.p)?);

        // Y and Q move against X and P; current into X and into P
        let m8_source = m8_body - m8_gate - m8_drain;
        Ok(Linear {
            a: [
                [m10_gate - m10_drain - reset_x + m8_gate - m8_drain, -m8_source],
                [m8_drain - m8_gate, m8_source - reset_p - m5_drain],
            ],
            gm_input: m5_gate,
        })
    }

    /// The noise currents that the noise bench places across M5, M8 and M10 of each side, carried
    /// through the differential half circuit linearised along the noiseless path at zero input,
    /// and read against the same path's response to a dc input at `read`. The bench sizes M5's
    /// source from its gm over the integration window and M8's and M10's from the metastable
    /// point, and holds each at that size for the whole run, so each is carried here at unit
    /// density and scaled once the path is known.
    fn latch_noise(&self, p: &Prediction, read: f64) -> Result<LatchNoise, String> {
        let vdd = self.corner.vdd;
        let kt = BOLTZMANN * (self.corner.temp + 273.15);
        let latch = &self.design.latch;
        let r = &p.regeneration;
        let h = &r.half;
        let inverse = invert([[h.c_x, h.c_coupling], [h.c_coupling, h.c_p]])?;
        let into = |current: [f64; 2]| [inverse[0][0] * current[0] + inverse[0][1] * current[1], inverse[1][0] * current[0] + inverse[1][1] * current[1]];
        // per side, the difference of the halves carries a quarter of the one-sided density
        let injected: Vec<[[f64; 2]; 2]> = [[0.0, -1.0], [-1.0, 1.0], [1.0, 0.0]]
            .iter()
            .map(|b| {
                let g = into(*b);
                [[g[0] * g[0] / 4.0, g[0] * g[1] / 4.0], [g[1] * g[0] / 4.0, g[1] * g[1] / 4.0]]
            })
            .collect();

        let mut spreads = [[[0.0; 2]; 2]; 3];
        let mut signal = [0.0; 2];
        let mut started = false;
        let (mut window_gm, mut window) = (0.0, 0.0);
        let mut samples: Vec<(f64, Bias)> = Vec::new();
        let mut failure = None;
        let mut step = |n: &Nodes| -> Result<bool, String> {
            let linear = self.linearise(n)?;
            let j = product(&inverse, &linear.a);
            // the sources have run with CLK low long before the edge, so the spread starts settled
            if !started {
                for (spread, q) in spreads.iter_mut().zip(&injected) {
                    let mut settled = false;
                    for _ in 0..HOLD_STEPS {
                        let before = spread[0][0];
                        spread_step(spread, &j, q, TRANSIENT_STEP);
                        if spread[0][0] > 0.0 && (spread[0][0] - before).abs() <= 1e-9 * spread[0][0] {
                            settled = true;
                            break;
                        }
                    }
                    if !settled {
                        failure = Some("the latch noise does not settle while CLK is low".to_string());
                        return Ok(true);
                    }
                }
                started = true;
            }
            for (spread, q) in spreads.iter_mut().zip(&injected) {
                spread_step(spread, &j, q, TRANSIENT_STEP);
            }
            let drive = into([0.0, -linear.gm_input * p.a1 / 2.0]);
            signal = [
                signal[0] + TRANSIENT_STEP * (j[0][0] * signal[0] + j[0][1] * signal[1] + drive[0]),
                signal[1] + TRANSIENT_STEP * (j[1][0] * signal[0] + j[1][1] * signal[1] + drive[1]),
            ];
            if n.t >= 0.0 && n.p > vdd - INTEGRATION_SWING {
                window_gm += linear.gm_input * TRANSIENT_STEP;
                window += TRANSIENT_STEP;
                samples.push((linear.gm_input, bias(n.gate - n.tail, n.p - n.tail, n.tail)));
            }
            Ok(n.t >= read)
        };
        self.observed_transient(p, 0.0, false, &mut step)?;
        if let Some(failure) = failure {
            return Err(failure);
        }
        if samples.is_empty() || !(window > 0.0) {
            return Err(format!("P does not fall by {} V before the read at {:.0} ps", INTEGRATION_SWING, read * 1e12));
        }
        let gm_input = window_gm / window;
        // as the bench does, M5's noise factor is read where its gm is nearest the window's mean
        let nearest = samples.iter().min_by(|a, b| (a.0 - gm_input).abs().total_cmp(&(b.0 - gm_input).abs())).unwrap().1;
        let balance_n = bias(r.v_x - r.v_p, r.v_x - r.v_p, r.v_p);
        let balance_p = bias(vdd - r.v_x, vdd - r.v_x, 0.0);
        let gamma = [self.gamma(&latch.input_pair, nearest)?, self.gamma(&latch.nmos_pair, balance_n)?, self.gamma(&latch.pmos_pair, balance_p)?];
        let gm = [gm_input, h.gm_n, h.gm_p];
        if !(signal[0].abs() > 0.0) {
            return Err("the latch does not respond to its input before the read".to_string());
        }
        let mut out = LatchNoise { gamma, gm_input, window, gain: 2.0 * signal[0], read, ..Default::default() };
        for k in 0..3 {
            out.densities[k] = 4.0 * kt * gamma[k] * gm[k];
            out.shares[k] = out.densities[k] * spreads[k][0][0] / (signal[0] * signal[0]);
        }
        Ok(out)
    }

    /// Input-referred noise as the noise bench places it: the preamp pair and loads over the
    /// preamp's output pole, and the latch's sources through its own path.
    fn noise(&self, p: &mut Prediction, read: f64) -> Result<(), String> {
        let vdd = self.corner.vdd;
        let kt = BOLTZMANN * (self.corner.temp + 273.15);
        let pre = &self.design.preamp;
        let latch = &self.design.latch;
        let pair_bias = bias(p.vcm - p.v_tail, p.v_out - p.v_tail, p.v_tail);
        let input = self.at(&pre.input_pair, pair_bias)?;
        let cap = self.at(&pre.band_limit, bias(p.v_out, 0.0, 0.0))?;
        let next = self.at(&latch.input_pair, bias(p.v_out - p.regeneration.v_tail, vdd / 2.0, 0.0))?;
        let c_out = cap.cgg + next.cgg + input.cdd + self.drain_junction_as(&pre.input_pair, Arrangement::Interleaved, &input) + self.wiring.net("pre_p")?;
        let r_out = 1.0 / (1.0 / p.load + input.gds);
        let gamma = self.gamma(&pre.input_pair, pair_bias)?;
        let density = 2.0 * 4.0 * kt * (gamma * p.gm_input + 1.0 / p.load);
        let value = (density / (4.0 * p.gm_input * p.gm_input * r_out * c_out)).sqrt();
        p.preamp_noise = PreampNoise { gamma, r_out, c_out, value };
        p.latch_noise = self.latch_noise(p, read)?;
        p.noise = (value * value + p.latch_noise.shares.iter().sum::<f64>()).sqrt();
        Ok(())
    }
}

/// The preamp loads as sign-off simulates them, at their 27 C value at every corner, or as the
/// kit's formula gives them with the corner's temperature.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub enum Loads {
    #[default]
    Simulator,
    Formula,
}

/// The parts of a prediction that need a transient; the rest (preamp, metastable point,
/// tau_reg, offset, the output inverter's trip point) is always made.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Parts {
    /// the 1 mV decision
    pub delay: bool,
    /// the 10 uV decision, for T_pre, A_tot and the noise
    pub small: bool,
    pub current: bool,
    pub loads: Loads,
}

pub const EVERY_PART: Parts = Parts { delay: true, small: true, current: true, loads: Loads::Simulator };
pub const STATIC_PART: Parts = Parts { delay: false, small: false, current: false, loads: Loads::Simulator };

/// Every figure at one corner and input common mode.
pub fn predict(design: &Comparator, tables: &Tables, wiring: &Wiring, corner: &Corner, vcm: f64) -> Result<Prediction, String> {
    predict_parts(design, tables, wiring, corner, vcm, EVERY_PART)
}

pub fn predict_parts(design: &Comparator, tables: &Tables, wiring: &Wiring, corner: &Corner, vcm: f64, parts: Parts) -> Result<Prediction, String> {
    let cell = Cell { design, tables, corner, wiring, loads: parts.loads };
    let mut p = Prediction { corner: corner.name.clone(), vcm, vdd: corner.vdd, loads: parts.loads, ..Default::default() };
    let context = |e: String| format!("{} at {} V: {}", corner.name, vcm, e);
    cell.preamp(vcm, &mut p).map_err(context)?;
    p.regeneration = cell.regeneration(p.v_out).map_err(context)?;
    p.v_trip = cell.trip().map_err(context)?;
    cell.offset(&mut p).map_err(context)?;
    if parts.small {
        let read = cell.small_input(&mut p).map_err(context)?;
        cell.noise(&mut p, read).map_err(context)?;
    }
    if parts.delay {
        cell.delay(&mut p).map_err(context)?;
    }
    if parts.current {
        cell.current(&mut p).map_err(context)?;
    }
    Ok(p)
}

pub fn table(predictions: &[Prediction]) -> String {
    let mut out = String::from(
        "| Corner | VCM (V) | Tail (uA) | Output CM (V) | A1 | tau_reg (ps) | T_pre (ps) | A_tot | Delay at 1 mV (ps) | Current (uA) | Offset (mV) | Noise (mV rms) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for p in predictions {
        out.push_str(&format!(
            "| {} | {} | {:.1} | {:.3} | {:.2} | {:.1} | {:.1} | {:.2} | {:.1} | {:.1} | {:.2} | {:.3} |\n",
            p.corner,
            p.vcm,
            p.tail_current * 1e6,
            p.v_out,
            p.a1,
            p.regeneration.tau * 1e12,
            p.t_pre * 1e12,
            p.a_tot,
            p.delay * 1e12,
            p.current * 1e6,
            p.offset * 1e3,
            p.noise * 1e3
        ));
    }
    out
}

/// The terms of tau_reg at one point, written out for a hand calculation.
pub fn hand(p: &Prediction) -> String {
    let r = &p.regeneration;
    let ff = |c: f64| c * 1e15;
    let us = |g: f64| g * 1e6;
    format!(
        "{} at {} V: preamp tail {:.1} uA on a tail node at {:.3} V, gm1 {:.1} uS ({:.1} /V), load {:.2} kOhm, A1 {:.2}, output {:.3} V\n\
         X = Y = {:.3} V (output inverter trip {:.3} V), P = Q = {:.3} V, {:.1} uA a side\n\
         C of X: drains {:.2} fF, gates {:.2} fF, X-Y again {:.2} fF, output inverter {:.2} fF, wiring {:.2} fF, total {:.2} fF\n\
         gm: M8 {:.1} uS, M10 {:.1} uS, gds M8 {:.2} uS, M10 {:.2} uS, M5 {:.1} uS; C of P {:.2} fF\n\
         C / (gm8 + gm10 - gds8 - gds10) = {:.1} ps; with P free to move, tau_reg = {:.1} ps\n\
         the transient from 10 uV parts X and Y from {} to {} mV at a rate of {:.1} ps\n\
         noise of the preamp: gamma {:.3}, output {:.2} kOhm and {:.2} fF, {:.1} uV rms at the input\n\
         noise of the latch, gm of M5 {:.1} uS over a window of {:.1} ps, read at {:.0} ps: \
         {} gamma {:.3}, {:.1} uV; {} gamma {:.3}, {:.1} uV; {} gamma {:.3}, {:.1} uV; total {:.1} uV rms\n",
        p.corner,
        p.vcm,
        p.tail_current * 1e6,
        p.v_tail,
        p.gm_input * 1e6,
        p.gm_input / (p.tail_current / 2.0),
        p.load * 1e-3,
        p.a1,
        p.v_out,
        r.v_x,
        p.v_trip,
        r.v_p,
        us(r.current),
        ff(r.c_drains),
        ff(r.c_gates),
        ff(r.c_cross),
        ff(r.c_inverter),
        ff(r.c_wiring),
        ff(r.half.c_x),
        us(r.half.gm_n),
        us(r.half.gm_p),
        us(r.half.gds_n),
        us(r.half.gds_p),
        us(r.half.gds_input),
        ff(r.half.c_p),
        r.tau_simple * 1e12,
        r.tau * 1e12,
        NEAR * 1e3,
        FAR * 1e3,
        p.tau_fit * 1e12,
        p.preamp_noise.gamma,
        p.preamp_noise.r_out * 1e-3,
        ff(p.preamp_noise.c_out),
        p.preamp_noise.value * 1e6,
        us(p.latch_noise.gm_input),
        p.latch_noise.window * 1e12,
        p.latch_noise.read * 1e12,
        LATCH_SOURCES[0],
        p.latch_noise.gamma[0],
        p.latch_noise.shares[0].sqrt() * 1e6,
        LATCH_SOURCES[1],
        p.latch_noise.gamma[1],
        p.latch_noise.shares[1].sqrt() * 1e6,
        LATCH_SOURCES[2],
        p.latch_noise.gamma[2],
        p.latch_noise.shares[2].sqrt() * 1e6,
        p.noise * 1e6
    )
}
