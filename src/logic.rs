// ============================================================================
// logic.rs  Boolean functions of the cell sources
// ============================================================================

use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Name(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

pub type Values = BTreeMap<String, bool>;

impl Expr {
    /// Reads a Liberty-style function: names, 0, 1, !, &, |, ^ and parentheses.  Liberty
    /// binds ^ before &, and this parser & before ^, so ^ beside & or | in one group
    /// without parentheses is refused rather than read in one of the two ways.
    pub fn parse(text: &str) -> Result<Expr, String> {
        let tokens = tokens(text)?;
        mixed_xor(&tokens).map_err(|e| format!("'{text}': {e}"))?;
        let mut parser = Parser { tokens: &tokens, at: 0 };
        let expr = parser.or()?;
        if parser.at != tokens.len() {
            return Err(format!("'{text}': unexpected '{}'", tokens[parser.at]));
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &Values) -> Result<bool, String> {
        Ok(match self {
            Expr::Name(n) => *values.get(n).ok_or_else(|| format!("no value for {n}"))?,
            Expr::Const(c) => *c,
            Expr::Not(a) => !a.eval(values)?,
            Expr::And(a, b) => a.eval(values)? & b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? | b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }
}

fn tokens(text: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!&|^()".contains(c) {
            out.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut word = String::new();
            while let Some(&c) = chars.peek() {
                if !(c.is_ascii_alphanumeric() || c == '_') {
                    break;
                }
                word.push(c);
                chars.next();
            }
            out.push(word);
        } else {
            return Err(format!("'{text}': unknown character '{c}'"));
        }
    }
    if out.is_empty() {
        return Err("empty function".into());
    }
    Ok(out)
}

/// Fails where one parenthesised group holds ^ and & or |.
fn mixed_xor(tokens: &[String]) -> Result<(), String> {
    let mut groups: Vec<Vec<&str>> = vec![Vec::new()];
    for token in tokens {
        match token.as_str() {
            "(" => groups.push(Vec::new()),
            ")" => {
                groups.pop();
                if groups.is_empty() {
                    return Err("unbalanced parenthesis".into());
                }
            }
            op @ ("&" | "|" | "^") => {
                let group = groups.last_mut().expect("the outermost group stays");
                group.push(op);
                if group.contains(&"^") && (group.contains(&"&") || group.contains(&"|")) {
                    return Err("^ stands beside & or | without parentheses, which Liberty and this tool would read differently".into());
                }
            }
            _ => {}
        }
    }
    Ok(())
}

struct Parser<'a> {
    tokens: &'a [String],
    at: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&'a str> {
        self.tokens.get(self.at).map(|s| s.as_str())
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some("|") {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some("^") {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some("&") {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some("!") => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some("(") => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err("unbalanced parenthesis".into());
                }
                self.at += 1;
                Ok(inner)
            }
            Some("0") => {
                self.at += 1;
                Ok(Expr::Const(false))
            }
            Some("1") => {
                self.at += 1;
                Ok(Expr::Const(true))
            }
            Some(word) if word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
                self.at += 1;
                Ok(Expr::Name(word.to_string()))
            }
            Some(other) => Err(format!("unexpected '{other}'")),
            None => Err("function ends early".into()),
        }
    }
}

/// Every assignment of `names`, in counting order with the first name as the highest bit.
pub fn assignments(names: &[String]) -> Vec<Values> {
    let n = names.len();
    (0..1u32 << n)
        .map(|k| names.iter().enumerate().map(|(i, name)| (name.clone(), k >> (n - 1 - i) & 1 == 1)).collect())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> Values {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    #[test]
    fn mux_function() {
        let f = Expr::parse("CLK & ((S & A1) | (S_N & A0))").unwrap();
        let v = values(&[("CLK", true), ("S", true), ("S_N", false), ("A0", false), ("A1", true)]);
        assert!(f.eval(&v).unwrap());
        let v = values(&[("CLK", false), ("S", true), ("S_N", false), ("A0", false), ("A1", true)]);
        assert!(!f.eval(&v).unwrap());
    }

    #[test]
    fn precedence_and_constants() {
        let f = Expr::parse("!A | (B & 0) ^ 1").unwrap_err();
        assert!(f.contains("without parentheses"), "{f}");
        let f = Expr::parse("!A | ((B & 0) ^ 1)").unwrap();
        assert!(f.eval(&values(&[("A", true), ("B", true)])).unwrap());
        let f = Expr::parse("!A | B & 0").unwrap();
        assert!(!f.eval(&values(&[("A", true), ("B", true)])).unwrap());
        assert!(Expr::parse("A &").is_err());
        assert!(Expr::parse("(A").is_err());
        assert!(Expr::parse("A $ B").is_err());
        assert!(Expr::parse("A").unwrap().eval(&values(&[])).is_err());
    }

    #[test]
    fn counting_order() {
        let all = assignments(&["A".into(), "B".into()]);
        assert_eq!(all.len(), 4);
        assert_eq!(all[1], values(&[("A", false), ("B", true)]));
    }
}
